# prBoundary of every top cell: klayout -zz -r layout/outline.rb -rd lib=LIB.gds -rd out=<json>
# Writes {cell: [width, height]} in um (a cell without prBoundary: null).
require 'json'
require_relative 'lib/romux_layout'

ly = RBA::Layout.new
ly.read($lib)
li = ly.find_layer(*Romux::T['layers']['prBoundary'])
res = {}
ly.top_cells.each do |c|
  b = li ? c.dbbox_per_layer(li) : RBA::DBox.new
  res[c.name] = b.empty? ? nil : [b.width.round(4), b.height.round(4)]
end
File.write($out, JSON.pretty_generate(res))
