# Dump the geometry a router-access or band check needs, per top cell, as JSON:
#   klayout -zz -r layout/shapes.rb -rd lib=<gds> -rd out=<json> [-rd cells=a,b]
# {cell: {boundary: [x0,y0,x1,y1], pins: [{net, box}], Metal2/Via1/Metal3/Via2: [[x0,y0,x1,y1]...]}}
require 'json'
require_relative 'lib/romux_layout'

ly = RBA::Layout.new
ly.read($lib)
only = defined?($cells) && $cells ? $cells.split(',') : nil
lay = ->(name) { ly.layer(*Romux::T['layers'][name]) }
bx = ->(b) { [b.left, b.bottom, b.right, b.top].map { |v| (v * ly.dbu).round(4) } }
out = {}
ly.top_cells.each do |c|
  next if only && !only.include?(c.name)
  rec = { 'boundary' => bx.call(c.bbox_per_layer(lay.call('prBoundary'))), 'pins' => [] }
  %w[Metal2 Via1 Metal3 Via2].each do |l|
    rec[l] = []
    c.shapes(lay.call(l)).each { |s| rec[l] << bx.call(s.bbox) unless s.is_text? }
  end
  texts = []
  c.shapes(lay.call('Metal1.text')).each { |s| texts << [s.text.string, s.text.x * ly.dbu, s.text.y * ly.dbu] if s.is_text? }
  c.shapes(lay.call('Metal1.pin')).each do |s|
    b = bx.call(s.bbox)
    t = texts.find { |_, x, y| x >= b[0] - 1e-6 && x <= b[2] + 1e-6 && y >= b[1] - 1e-6 && y <= b[3] + 1e-6 }
    rec['pins'] << { 'net' => t ? t[0] : nil, 'box' => b }
  end
  out[c.name] = rec
end
File.write($out, JSON.pretty_generate(out))
