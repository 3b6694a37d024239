# Deliberate test bug: the Metal3 strap of one bias net removed from an STSCL cell.
# The shapes tagged strap:NET (the Metal3 strap and its Via2s) are deleted: the two copies of
# the bias track and the tail gate's tap fall apart, so the metal-only label check counts NET
# more than once and the kit LVS fails on NET.
#   klayout -zz -r bias_strap_removed.rb -rd in=LIB.gds -rd out=BAD.gds -rd cell=romux_sclmux2 -rd net=VBN1
require_relative 'lib/fault'

ly = Fault.read
c = Fault.target(ly, Fault.arg('cell'))
Fault.delete_tagged(ly, c, "strap:#{Fault.arg('net')}")
Fault.write(ly)
