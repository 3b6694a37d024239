# Deliberate test bug: the only contact of a node removed (the Cont of net NET's gate pad).
# The shapes tagged cont:NET:pad are deleted, so the gates on NET float: the kit LVS must fail
# and name NET and the devices whose gates it drives.
#   klayout -zz -r contact_removed.rb -rd in=LIB.gds -rd out=BAD.gds -rd cell=romux_tgmux2_1 -rd net=m
require_relative 'lib/fault'

ly = Fault.read
c = Fault.target(ly, Fault.arg('cell'))
Fault.delete_tagged(ly, c, "cont:#{Fault.arg('net')}:pad")
Fault.write(ly)
