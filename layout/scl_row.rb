# The STSCL row: cells abutted left to right in one double-height row, as three top cells:
#   romux_scl_row       every cell in R0
#   romux_scl_row_mx    every cell in MX (flipped about the row's middle, the VDD line)
#   romux_scl_row_fill  R0, with FILL between the first two cells
#   romux_scl_rows      the three, far apart (one kit DRC run)
# Each instance's pins are labelled in the top cell I<k>_<pin> (k from 0, the row's order;
# fillers not counted); the nets abutment makes (rails, bias tracks) keep their names.
#   klayout -zz -r layout/scl_row.rb -rd lib=build/gds/romux.gds -rd out=build/scl_row/row.gds
#     -rd cells=romux_sclbias,romux_c2scl,... -rd fill=romux_fill_1 -rd shared=VDD,VSS,VBN1,VBN2,VBP
require_relative 'lib/romux_layout'

src = RBA::Layout.new
src.read($lib)
names = $cells.split(',')
(names + [$fill]).each { |n| src.cell(n) or raise "scl_row: no cell #{n} in #{$lib}" }
shared = $shared.split(',')
T = Romux::T
h = Romux::H
dbu = src.dbu
pb = src.layer(*T['layers']['prBoundary'])
width = ->(n) { src.cell(n).bbox_per_layer(pb).width * dbu }
texts = %w[Metal1.text Metal2.text].map { |l| [l, src.layer(*T['layers'][l])] }

build = lambda do |top, order, flip|
  c = src.create_cell(top)
  x = 0.0
  k = 0
  done = {}
  order.each do |n|
    t = flip ? RBA::DCplxTrans.new(1, 0, true, x, h) : RBA::DCplxTrans.new(1, 0, false, x, 0)
    c.insert(RBA::DCellInstArray.new(src.cell(n).cell_index, t))
    unless n == $fill
      texts.each do |lname, li|
        src.cell(n).shapes(li).each do |s|
          next unless s.is_text?
          net = s.text.string
          lab = shared.include?(net) ? net : "I#{k}_#{net}"
          next if shared.include?(net) && done[[lname, net]]
          done[[lname, net]] = true
          p = t * RBA::DPoint.new(s.text.x * dbu, s.text.y * dbu)
          tx = RBA::Text.new(lab, (p.x / dbu).round, (p.y / dbu).round)
          c.shapes(li).insert(tx)
        end
      end
      k += 1
    end
    x += width.call(n)
  end
  c.shapes(pb).insert(RBA::DBox.new(0, 0, x, h).to_itype(dbu))
end
build.call('romux_scl_row', names, false)
build.call('romux_scl_row_mx', names, true)
build.call('romux_scl_row_fill', [names[0], $fill] + names[1..], false)
# one top holding the three rows far apart: a single kit DRC run judges them all
all = src.create_cell('romux_scl_rows')
%w[romux_scl_row romux_scl_row_mx romux_scl_row_fill].each_with_index do |n, i|
  all.insert(RBA::DCellInstArray.new(src.cell(n).cell_index, RBA::DCplxTrans.new(1, 0, false, 0, i * 3 * h)))
end
src.write($out)
