# Deliberate test bug: the ntap that ties a drain-tied load's well to its drain removed.
# The shapes tagged tie:DEVICE are deleted, so DEVICE's well (its bulk) floats on no net of
# the schematic: the kit LVS must fail and name the device (and the drain net).
#   klayout -zz -r well_tie_removed.rb -rd in=LIB.gds -rd out=BAD.gds -rd cell=romux_sclmux2 -rd device=MLP
require_relative 'lib/fault'

ly = Fault.read
c = Fault.target(ly, Fault.arg('cell'))
Fault.delete_tagged(ly, c, "tie:#{Fault.arg('device')}")
Fault.write(ly)
