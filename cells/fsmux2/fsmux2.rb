# romux_fsmux2_<drive>: X = S ? A1 : A0, the aoimux2 topology with every transistor split in
# two series halves on one gate. Drawn by the aoimux2 generator with two gates per input:
# the halves of a device are neighbours in the row with their uncontacted series node
# between them (Gat_b apart), and one pad joins both gates.
#   AOI N: VSS -sb-sb- n0 -A0-A0- y -A1-A1- n1 -S-S- VSS
#   AOI P: p -sb-sb- VDD -A0-A0- p -A1-A1- y -S-S- p
#   upper: X -y-y- VSS -S-S- sb (N) and X -y-y- VDD -S-S- sb (P), the output row and the
#   select inverter on one shared rail strip, the select gates above the lower S pair
# S is the outer pair here (A1 inner, its schematic), so (aoimux2.rb) the second S gate runs on
# across the VDD line into the select inverter, sb reaches the select inverter's sb strip on
# Metal2 in the upper half, and y crosses over the lower P row: that row (W 0.15) sits lowered
# (top 2.74) so a y pad fits between its gates' end caps and the VDD rail, and the y poly runs
# straight up from the pad into the output gate beside the rail strip -- nothing lies right of
# the rows, 9 sites. All three input pins are in the lower half. The two sb gates are joined by
# a poly bar in the lower channel, the two select gates and the two output gates each by one in
# the upper channel.
# The AOI and select rows (W 0.15) are narrower than a contacted strip, so their strips widen
# their Activ around the contacts (dog-bone) and the rows step their contacts back to
# Gat_d + Cnt_c from the gates. Split output fingers (ng_out > 1) are not drawn (both drives have one).
require_relative '../aoimux2/aoimux2'

module Romux
  class FSMux2 < AOIMux2
    FAMILY = 'fsmux2'
    K = 2
    AOI_N = %w[MNA0a MNA0b MNB0a MNB0b MNA1a MNA1b MNB1a MNB1b].freeze
    AOI_P = %w[MPA0a MPA0b MPB0a MPB0b MPA1a MPA1b MPB1a MPB1b].freeze
    SEL = %w[MNSa MPSa].freeze
    OUT = %w[MNOa MPOa].freeze
    INNER = 'A1'                            # A1 on the y side, S by the rail (its schematic)

    def devices
      super
      d = @dv
      %w[MNS MPS MNO MPO].each do |b|
        raise "#{@name}: #{b} halves differ" unless d["#{b}a"][:w] == d["#{b}b"][:w] && d["#{b}a"][:ng] == d["#{b}b"][:ng]
      end
    end
  end

  CELLS << [FSMux2, 'romux_fsmux2_1', [1]]
  CELLS << [FSMux2, 'romux_fsmux2_2', [2]]
end
