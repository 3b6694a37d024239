# Deliberate test bug: one tail-stack device of an STSCL cell bypassed.
# The GatPoly tagged tail:DEVICE (the gate that crosses the device's diffusion) is deleted, so
# the device's source and drain become one diffusion: the kit LVS must name the device, and
# romux's deck must fail RX.TS1 (the tail stack shorter than the schematic's).
#   klayout -zz -r tail_gate_removed.rb -rd in=LIB.gds -rd out=BAD.gds -rd cell=romux_sclmux2 -rd device=MT2 [-rd as=NAME]
require_relative 'lib/fault'

ly = Fault.read
c = Fault.target(ly, Fault.arg('cell'))
Fault.delete_tagged(ly, c, "tail:#{Fault.arg('device')}")
Fault.write(ly)
