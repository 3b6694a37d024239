# romux_fsmux2_<drive>: X = S ? A1 : A0, the aoimux2 topology with every transistor split in
# two series halves on one gate. Drawn by the aoimux2 generator (same placement and routing):
# each gate is a pair of gates with an uncontacted series node between, both on one pad.
#   A  N: VSS -sb-sb- n0 -A0-A0- y      P: p -sb-sb- VDD -A0-A0- p
#   B  N: y -A1-A1- n1 -S-S- VSS        P: y -A1-A1- p -S-S- y
#   select: VSS -S-S- sb / VDD -S-S- sb;  output: X -y-y- VSS / X -y-y- VDD
require_relative '../../layout/lib/romux_layout'
require_relative '../aoimux2/aoimux2'

module Romux
  class FSMux2 < AOIMux2
    FAMILY = 'fsmux2'
    AOI_N = %w[MNA0a MNA0b MNB0a MNB0b MNA1a MNA1b MNB1a MNB1b].freeze
    AOI_P = %w[MPA0a MPA0b MPB0a MPB0b MPA1a MPA1b MPB1a MPB1b].freeze
    SEL = %w[MNSa MPSa].freeze
    OUT = %w[MNOa MPOa].freeze

    def devices
      d = @dv
      l = ->(m) { d[m][:l] }
      two = ->(net, a, b) { [[net, l[a]], [net, l[b]]] }
      %w[MNSa MNSb MPSa MPSb].each { |m| raise "#{@name}: select halves differ" unless d[m][:w] == d[m[0, 3] + 'a'][:w] }
      raise "#{@name}: output halves differ" unless d['MNOa'][:w] == d['MNOb'][:w] && d['MPOa'][:w] == d['MPOb'][:w]
      @an = [two.('sb', 'MNB0b', 'MNB0a') + two.('A0', 'MNA0b', 'MNA0a'), ['VSS', nil, 'n0', nil, 'y']]
      @ap = [two.('sb', 'MPB0a', 'MPB0b') + two.('A0', 'MPA0b', 'MPA0a'), ['p', nil, 'VDD', nil, 'p']]
      @bn = [two.('A1', 'MNA1a', 'MNA1b') + two.('S', 'MNB1a', 'MNB1b'), ['y', nil, 'n1', nil, 'VSS']]
      @bp = [two.('A1', 'MPA1a', 'MPA1b') + two.('S', 'MPB1b', 'MPB1a'), ['y', nil, 'p', nil, 'y']]
      @sn = [two.('S', 'MNSb', 'MNSa'), ['VSS', nil, 'sb']]
      @sp = [two.('S', 'MPSb', 'MPSa'), ['VDD', nil, 'sb']]
      @on = [two.('y', 'MNOa', 'MNOb'), ['X', nil, 'VSS']]
      @op = [two.('y', 'MPOa', 'MPOb'), ['X', nil, 'VDD']]
    end
  end

  CELLS << [FSMux2, 'romux_fsmux2_1', [1]]
end
