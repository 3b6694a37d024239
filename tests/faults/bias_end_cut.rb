# Deliberate test bug: one end of a bias track cut off an STSCL cell (-rd side=left|right).
# The Metal2 of the end site tagged bias:NET:SIDE is deleted (both copies of the track), so the
# track no longer runs the cell's full width: romux's deck must fail RX.BT1 and nothing else.
#   klayout -zz -r bias_end_cut.rb -rd in=LIB.gds -rd out=BAD.gds -rd cell=romux_sclmux4 -rd net=VBN1 -rd side=left [-rd as=NAME]
require_relative 'lib/fault'

ly = Fault.read
c = Fault.target(ly, Fault.arg('cell'))
side = Fault.arg('side')
raise "fault: side must be left or right, not #{side}" unless %w[left right].include?(side)
Fault.delete_tagged(ly, c, "bias:#{Fault.arg('net')}:#{side}")
Fault.write(ly)
