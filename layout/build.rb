# Build the romux cell library: klayout -zz -r layout/build.rb -rd out=build/gds/romux.gds
#   [-rd cells=name,name]
# Loads every generator cells/*/*.rb; each registers its cells in Romux::CELLS.
require_relative 'lib/romux_layout'
Dir[File.join(Romux::ROOT, 'cells', '*', '*.rb')].sort.each { |f| require f }

only = defined?($cells) && $cells ? $cells.split(',') : nil
ly = RBA::Layout.new
ly.dbu = 0.001
Romux::CELLS.each do |klass, name, args|
  next if only && !only.include?(name)
  klass.new(ly, name, *args).build
end
missing = (only || []) - Romux::CELLS.map { |_, n, _| n }
raise "build: no generator registers #{missing.join(', ')}" unless missing.empty?
ly.write($out)
