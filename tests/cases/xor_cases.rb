# Copies of kit cells that layout/xor.rb must flag, built from the kit GDS into build/ (never
# committed). Both are double-height cells on the romux template:
#   xor_stack   sg13g2_mux2_1 mirrored in x, one site in from the left edge, in the lower half;
#               sg13g2_nand2_1 mirrored about the VDD line (MX) at x = 0 in the upper half
#   xor_square  the lower half alone (upper half empty) with a Metal1 square (side 2 x M1.a)
#               added where the mux2_1 has no
#               Metal1 (so all its area adds to the XOR), inside the mux2_1's window
#
#   klayout -zz -r tests/cases/xor_cases.rb -rd kit=<sg13g2_stdcell.gds> -rd out=build/xor/cases.gds
# Writes OUT and OUT with .json: {case: {kit cell: [half, mirror, x]}, "square": [x0, y0, x1, y1]}.
require 'json'
require_relative '../../layout/lib/romux_layout'

$out or raise 'xor_cases: give -rd out=FILE.gds'
$kit or raise 'xor_cases: give -rd kit=sg13g2_stdcell.gds'
T = Romux::T
R = T['rules']
H = Romux::H
SITE = Romux::SITE_W
LOWER = 'sg13g2_mux2_1'
UPPER = 'sg13g2_nand2_1'

kit = RBA::Layout.new
kit.read($kit)
ly = RBA::Layout.new
ly.dbu = kit.dbu
prb = kit.layer(*T['layers']['prBoundary'])

width = lambda do |n|
  c = kit.cell(n) or raise "xor_cases: no #{n} in #{$kit}"
  c.dbbox_per_layer(prb).width
end
wl = width.call(LOWER)
wu = width.call(UPPER)
w = [wl + 2 * SITE, wu].max
m1 = ly.layer(*T['layers']['Metal1'])
meta = {}
sq = nil

%w[xor_stack xor_square].each do |name|
  top = ly.create_cell(name)
  # lower: mirrored in x (MY about the cell's own outline), one site in
  parts = [[LOWER, RBA::DCplxTrans.new(1, 180, true, SITE + wl, 0)]]
  # upper: MX about the VDD line, i.e. y -> H - y
  parts << [UPPER, RBA::DCplxTrans.new(1, 0, true, 0, H)] if name == 'xor_stack'
  parts.each do |n, t|
    c = ly.create_cell("#{name}_#{n}")
    c.copy_tree(kit.cell(n))
    top.insert(RBA::DCellInstArray.new(c.cell_index, t))
  end
  top.flatten(true)
  top.shapes(ly.layer(*T['layers']['prBoundary'])).clear
  top.shapes(ly.layer(*T['layers']['prBoundary'])).insert(RBA::DBox.new(0, 0, w, H))
  meta[name] = { LOWER => ['lower', true, SITE] }
  meta[name][UPPER] = ['upper', false, 0.0] if name == 'xor_stack'
  next unless name == 'xor_square'

  # a free spot for the square (no Metal1 under it), inside the mux2_1's window
  metal = RBA::Region.new(top.begin_shapes_rec(m1))
  a = 2 * R['M1_a']
  g = R['grid']
  d = ->(v) { (v / ly.dbu).round }
  steps = ((wl - a) / g).floor
  ys = ((Romux::MID - a) / g).floor
  catch(:found) do
    (0..ys).step(10).each do |j|
      (0..steps).step(10).each do |i|
        x0 = SITE + i * g
        y0 = j * g
        b = RBA::Box.new(d.call(x0), d.call(y0), d.call(x0 + a), d.call(y0 + a))
        next unless (RBA::Region.new(b) & metal).is_empty?
        top.shapes(m1).insert(b)
        sq = [x0, y0, x0 + a, y0 + a]
        throw :found
      end
    end
    raise 'xor_cases: no free spot for the Metal1 square'
  end
end
meta['square'] = sq
ly.write($out)
File.write($out.sub(/\.gds$/, '.json'), JSON.pretty_generate(meta))
