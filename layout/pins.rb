# Pin and Metal2 geometry of every cell of a library, for the router-access check
# (romux/pinaccess.py):
#   klayout -zz -r layout/pins.rb -rd lib=build/gds/romux.gds -rd out=<json>
# Writes {cell: {width (prBoundary), pins: [[label, x1, y1, x2, y2], ...], metal2: [[x1, y1, x2, y2], ...]}}
# in um; a pin is a Metal1.pin box with the Metal1.text label inside it.
require 'json'
require_relative 'lib/romux_layout'

ly = RBA::Layout.new
ly.read($lib)
L = Romux::T['layers']
li = ->(n) { ly.find_layer(*L[n]) }
boxes = lambda do |c, n|
  l = li.(n)
  l ? c.shapes(l).each.select(&:is_box?).map { |s| b = s.dbox; [b.left, b.bottom, b.right, b.top] } : []
end
res = {}
ly.top_cells.each do |c|
  texts = []
  lt = li.('Metal1.text')
  c.shapes(lt).each { |s| texts << [s.text_string, s.text_dpos] if s.is_text? } if lt
  pins = boxes.(c, 'Metal1.pin').map do |x1, y1, x2, y2|
    t = texts.find { |_, p| p.x.between?(x1, x2) && p.y.between?(y1, y2) }
    [t ? t[0] : nil, x1, y1, x2, y2]
  end
  m2 = []
  l2 = li.('Metal2')
  if l2
    r = RBA::Region.new(c.begin_shapes_rec(l2))
    r.merged.each { |p| m2 += p.decompose_trapezoids.map { |q| b = q.bbox; [b.left, b.bottom, b.right, b.top].map { |v| v * ly.dbu } } }
  end
  pr = boxes.(c, 'prBoundary')       # the cell's extent (wells and implants overhang it)
  raise "#{c.name}: no prBoundary" if pr.empty?
  res[c.name] = { 'width' => pr[0][2] - pr[0][0], 'pins' => pins, 'metal2' => m2 }
end
File.write($out, JSON.pretty_generate(res))
