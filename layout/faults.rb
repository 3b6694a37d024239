# Planted-fault variants of laid cells, all in one GDS (one KLayout run), each as top cell
# <cell>__<label> (romux's deck compares it with <cell>'s schematic: it strips the __ suffix).
#   klayout -zz -r layout/faults.rb -rd out=F.gds -rd specs="CELL|LABEL|TAG,TAG;..."
# TAGs are the generators' shape tags (omit=...), e.g. tail:MT2, tie:MRL, bias:VBN1:left.
require_relative 'lib/romux_layout'
Dir[File.join(Romux::ROOT, 'cells', '*', '*.rb')].sort.each { |f| require f }

ly = RBA::Layout.new
ly.dbu = 0.001
$specs.split(';').each do |spec|
  cell, label, tags = spec.split('|', 3)
  klass, _, args = Romux::CELLS.find { |_, n, _| n == cell } || raise("faults: no laid cell #{cell}")
  c = klass.new(ly, "#{cell}__#{label}", { omit: tags }, *args).build
  missing = tags.split(',').reject { |t| c.tags.key?(t) }
  raise "faults: #{cell} has no shape tagged #{missing.join(', ')}" unless missing.empty?
end
ly.write($out)
