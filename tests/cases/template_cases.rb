# Deliberate test bugs (planted template faults) for layout/template_check.rb: damaged, flattened copies of one laid
# cell, each top cell named <cell>__<case>. Every number from tech/template.yaml.
#
#   klayout -zz -r tests/cases/template_cases.rb -rd input=LIB.gds -rd cell=romux_aoimux2_1 \
#     -rd pin=X -rd out=build/template/cases.gds
#
# Cases:
#   boundary    prBoundary one grid step wider than whole sites
#   rail_narrow the top VSS rail's inner edge cut back by one grid step over the full width
#   rail_wide   the VDD rail's upper edge grown by one grid step over the full width
#   rail_short  the VDD rail stopped one site short of the right edge
#   edges       an Activ box inside the left edge band in the lower half only
#   bias_band   a Metal2 box under the lowest metal2 track, in the bias band
#   pin_off     pin PIN's Metal1, pin box and label moved right by one grid step (off the x grid)
#   band_<layer>_<rail>_<y>_in   a box of a rail_bands layer one grid step inside that rail's band
#   band_<layer>_<rail>_<y>_edge the same box with its edge on the band's edge (the band check passes)
#   tie_<rail>_<y>  one grid step of that rail's tap Activ cut out, in its widest piece away from GatPoly
#   pin_blocked a Metal2 bar across PIN on every metal2 track but one (no Via1 room there)
require_relative '../../layout/lib/romux_layout'

$out or raise 'template_cases: give -rd out=FILE.gds'
T = Romux::T
R = T['rules']
L = T['layers']
H = Romux::H
MID = Romux::MID
SITE = Romux::SITE_W
src = RBA::Layout.new
src.read($input)
sc = src.cell($cell) or raise "template_cases: no cell #{$cell} in #{$input}"
ly = RBA::Layout.new
ly.dbu = src.dbu
g = R['grid']
rw = T['rails']['width'] / 2.0
lyr = ->(n) { ly.layer(*L.fetch(n)) }

copy = lambda do |kase|
  c = ly.create_cell("#{$cell}__#{kase}")
  c.copy_tree(sc)
  c.flatten(true)
  c
end
replace = lambda do |c, layer, reg|
  c.shapes(lyr.call(layer)).clear
  c.shapes(lyr.call(layer)).insert(reg)
end
region = ->(c, layer) { RBA::Region.new(c.begin_shapes_rec(lyr.call(layer))) }
dbox = ->(*v) { RBA::DBox.new(*v).to_itype(ly.dbu) }
w = sc.dbbox_per_layer(src.layer(*L['prBoundary'])).width

c = copy.call('boundary')
replace.call(c, 'prBoundary', RBA::Region.new(dbox.call(0, 0, w + g, H)))

c = copy.call('rail_narrow')
top = T['rails']['VSS'].max
replace.call(c, 'Metal1', region.call(c, 'Metal1') - RBA::Region.new(dbox.call(-1, top - rw, w + 1, top - rw + g)))

c = copy.call('rail_wide')
c.shapes(lyr.call('Metal1')).insert(dbox.call(0, MID + rw, w, MID + rw + g))

c = copy.call('rail_short')
replace.call(c, 'Metal1', region.call(c, 'Metal1') - RBA::Region.new(dbox.call(w - SITE, MID - rw, w + 1, MID + rw)))

c = copy.call('edges')
a = R['Act_a']
c.shapes(lyr.call('Activ')).insert(dbox.call(0, MID / 2, a, MID / 2 + a))

c = copy.call('bias_band')
t0 = T['metal2_tracks']['lower'].min
c.shapes(lyr.call('Metal2')).insert(dbox.call(w / 2, t0 - R['M2_a'] * 2, w / 2 + R['M2_a'] * 2, t0 - R['M2_a']))

# rail bands: a 0.2 x 0.2 um box (Mn.a) at the cell's middle x, its edge nearest the rail line one
# grid step inside the band (_in) or on the band's edge (_edge), for each layer and rail line
hh = Romux.rail_band_half
s2 = R['Mn_a']
xm = (w / 2.0 / g).round * g
Romux::RAIL_LINES.each do |net, y|
  T['rail_bands']['layers'].each do |n|
    { 'in' => g, 'edge' => 0 }.each do |kind, step|
      c = copy.call("band_#{n}_#{net}_#{y}_#{kind}")
      # the side of the line that stays inside the cell
      if y + hh + s2 <= H + 1e-9
        c.shapes(lyr.call(n)).insert(dbox.call(xm - s2 / 2, y + hh - step, xm + s2 / 2, y + hh - step + s2))
      else
        c.shapes(lyr.call(n)).insert(dbox.call(xm - s2 / 2, y - hh + step - s2, xm + s2 / 2, y - hh + step))
      end
    end
  end
  # the tap under that rail cut by one grid step at the middle of its widest piece away from
  # any GatPoly (a cut beside a poly crossing the VDD line is allowed)
  c = copy.call("tie_#{net}_#{y}")
  th = T['taps']['height'] / 2.0
  tap = region.call(c, 'Activ') & RBA::Region.new(dbox.call(0, y - th, w, y + th))
  free = tap - region.call(c, 'GatPoly').sized(((R['Gat_d'] + 2 * g) / ly.dbu).round, 0)
  raise "template_cases: no tap Activ under the #{net} rail at y=#{y} in #{$cell}" if free.is_empty?
  piece = free.each.max_by { |p| p.bbox.width }.bbox
  xc = ((piece.left + piece.right) / 2.0 * ly.dbu / g).round * g
  replace.call(c, 'Activ', region.call(c, 'Activ') - RBA::Region.new(dbox.call(xc, y - th - g, xc + g, y + th + g)))
end

if $pin
  # the pin's box and label, and the Metal1 under it
  pins = region.call(sc, 'Metal1.pin')
  lab = nil
  it = sc.begin_shapes_rec(src.layer(*L['Metal1.text']))
  until it.at_end?
    lab = it.shape.text if it.shape.is_text? && it.shape.text_string == $pin
    it.next
  end
  raise "template_cases: no label #{$pin} in #{$cell}" unless lab
  pb = nil
  pins.each { |p| pb ||= p if p.bbox.contains?(RBA::Point.new(lab.x, lab.y)) }
  raise "template_cases: label #{$pin} on no pin box" unless pb
  pbox = pb.bbox

  c = copy.call('pin_off')
  d = (g / ly.dbu).round
  %w[Metal1 Metal1.pin].each do |n|
    reg = region.call(c, n)
    grab = reg.interacting(RBA::Region.new(pbox))
    replace.call(c, n, (reg - grab) + grab.moved(d, 0))
  end
  tl = lyr.call('Metal1.text')
  keep = []
  c.shapes(tl).each { |s| keep << s.text unless s.text_string == $pin }
  c.shapes(tl).clear
  keep.each { |t| c.shapes(tl).insert(t) }
  c.shapes(tl).insert(RBA::Text.new($pin, lab.x + d, lab.y))

  c = copy.call('pin_blocked')
  tracks = (T['metal2_tracks']['lower'] + T['metal2_tracks']['upper']).select do |y|
    y * (1 / ly.dbu) > pbox.bottom && y * (1 / ly.dbu) < pbox.top
  end
  raise "template_cases: #{$pin} crosses no metal2 track" if tracks.empty?
  x = (pbox.left + pbox.right) / 2.0 * ly.dbu
  tracks.drop(1).each do |y|
    c.shapes(lyr.call('Metal2')).insert(dbox.call(x - R['M2_a'] / 2, y - R['M2_a'] / 2, x + R['M2_a'] / 2, y + R['M2_a'] / 2))
  end
end
ly.write($out)
