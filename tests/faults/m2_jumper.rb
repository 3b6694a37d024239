# Deliberate test bug: a Metal2 jumper across the VDD line on one cell's signal pin, as the cells drew them before the rail bands.
# A Via1 on the pin's Metal1 at the Metal2 track nearest the VDD line inside the pin box, and a
# vertical Metal2 wire (Metal2 width, Via1 end enclosure) from it across the VDD line to the
# mirror height in the other half, where it ends: one net still, so the cell alone keeps its
# kit DRC and LVS, while the platform's follow-pin via stack over the VDD rail shorts the pin to
# VDD or crowds it (the stack probe) and the band check finds Metal2 and Via1 in the VDD band.
#   klayout -zz -r m2_jumper.rb -rd in=LIB.gds -rd out=BAD.gds -rd cell=romux_tgmux2_1 -rd pin=X
#     [-rd dx=<um: the jumper's x from the pin centre, default 0>]
require_relative 'lib/fault'

ly = Fault.read
c = Fault.target(ly, Fault.arg('cell'))
t = Fault::T
r = t['rules']
mid = t['site']['height'] / 2.0
pin = Fault.arg('pin')
lab = nil
c.shapes(Fault.layer(ly, 'Metal1.text')).each { |s| lab ||= s.text if s.is_text? && s.text_string == pin }
raise "fault: no label #{pin} on Metal1.text in #{c.name}" unless lab
pb = nil
c.shapes(Fault.layer(ly, 'Metal1.pin')).each { |s| pb ||= s.bbox if s.bbox.contains?(RBA::Point.new(lab.x, lab.y)) }
raise "fault: label #{pin} of #{c.name} lies on no Metal1.pin shape" unless pb
dbu = ly.dbu
v = r['V1_a'] / 2
land = v + r['V1_c1']
ylo, yhi = pb.bottom * dbu + land, pb.top * dbu - land
tracks = (t['metal2_tracks']['lower'] + t['metal2_tracks']['upper']).select { |y| y >= ylo - 1e-9 && y <= yhi + 1e-9 }
raise "fault: pin #{pin} of #{c.name} holds no Via1 landing on a Metal2 track" if tracks.empty?
y = tracks.min_by { |ty| (ty - mid).abs }
x = (pb.left + pb.right) / 2.0 * dbu + (Fault.opt('dx') || 0).to_f
y2 = 2 * mid - y
e = v + r['M2_c1']
s = r['M2_a'] / 2
box = ->(n, x0, y0, x1, y1) { c.shapes(Fault.layer(ly, n)).insert(RBA::DBox.new(x0, y0, x1, y1).to_itype(dbu)) }
box.call('Via1', x - v, y - v, x + v, y + v)
box.call('Metal1', x - v - r['V1_c'], y - land, x + v + r['V1_c'], y + land)
box.call('Metal2', x - s, [y, y2].min - e, x + s, [y, y2].max + e)
Fault.write(ly)
