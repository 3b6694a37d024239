# Build the romux cell library: klayout -zz -r layout/build.rb -rd out=build/gds/romux.gds
#   [-rd cells=name,name] [-rd omit=tag,tag] [-rd swap=A0:A1] [-rd fault=m1_space]
# Loads every generator cells/*/*.rb; each registers its cells in Romux::CELLS.
require_relative 'lib/romux_layout'
Dir[File.join(Romux::ROOT, 'cells', '*', '*.rb')].sort.each { |f| require f }

only = defined?($cells) && $cells ? $cells.split(',') : nil
opts = Romux.opts_from_globals
ly = RBA::Layout.new
ly.dbu = 0.001
seen = Hash.new(0)
Romux::CELLS.each do |klass, name, args|
  next if only && !only.include?(name)
  klass.new(ly, name, opts, *args).build.tags.each { |t, n| seen[t] += n }
end
# an omitted tag that names no shape would make a planted fault silently harmless
missing = (opts[:omit] || '').split(',').reject { |t| seen.key?(t) }
raise "omit: no shape tagged #{missing.join(', ')}" unless missing.empty?
ly.write($out)
