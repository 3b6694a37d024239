# Cell widths from the prBoundary of every top cell: klayout -zz -r layout/areas.rb -rd lib=GDS -rd out=JSON
require 'json'
require 'yaml'
require_relative 'lib/romux_layout'
ly = RBA::Layout.new
ly.read($lib)
pb = ly.layer(*Romux::T['layers']['prBoundary'])
out = {}
ly.top_cells.each do |c|
  b = c.dbbox_per_layer(pb)
  out[c.name] = { 'width' => b.width.round(4), 'height' => b.height.round(4) } unless b.empty?
end
File.write($out, JSON.pretty_generate(out))
