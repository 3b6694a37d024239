# romux_fsmux2_<drive>: X = S ? A1 : A0, the aoimux2 topology with every transistor split in
# two series halves on one gate. Drawn by the aoimux2 generator with two gates per input:
# the halves of a device are neighbours in the row with their uncontacted series node
# between them (Gat_b apart), and one pad joins both gates.
#   AOI N: VSS -sb-sb- n0 -A0-A0- y -A1-A1- n1 -S-S- VSS
#   AOI P: p -sb-sb- VDD -A0-A0- p -A1-A1- y -S-S- p
#   select: sb -S-S- VSS / VDD;  output: X -y-y- VSS / VDD, or for ng_out fingers
#   X -y- no -y- VSS -y- no -y- X with the series nodes contacted and joined (one no, one po)
# The AOI P row is narrower than a contact below the p bar needs, so its VDD and y strips
# widen their Activ into the channel (dog-bone) and the row steps its contacts back to
# Gat_d + Cnt_c from the gates.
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
