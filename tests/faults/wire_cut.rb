# Deliberate test bug: the wire of one inner net cut out of one or more cells (-rd cell=A,B).
# The shapes tagged wire:NET are deleted, so NET falls apart in two: the kit LVS must fail, and
# the extracted layout holds one net more than the schematic.
#   klayout -zz -r wire_cut.rb -rd in=LIB.gds -rd out=BAD.gds -rd cell=romux_tgmux4_1 -rd net=m01
require_relative 'lib/fault'

ly = Fault.read
Fault.arg('cell').split(',').each do |name|
  Fault.delete_tagged(ly, Fault.target(ly, name), "wire:#{Fault.arg('net')}")
end
Fault.write(ly)
