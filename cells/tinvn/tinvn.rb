# romux_tinvn_<drive>: Y = !A when TE_B = 0, else Z.
# The tbufn_1 output stack without its input inverter, split over the halves:
#   lower half: [PMOS stack VDD-A-pa-TE_B-Y] [pad TE_B | INV TE_B -> te]
#   upper half: NMOS stack VSS-A-na-te-Y in the NMOS row above the PMOS stack.
# A is the Metal1 column under the stack's rail strips: its pin and the PMOS gate pad below
# the lower stack, the NMOS gate pad above the upper one, joined on Metal2. TE_B is one Metal1
# column (pin, stack pad and the enable inverter's gate); te and Y cross the halves on Metal2.
require_relative '../../layout/lib/romux_layout'

module Romux
  class TInvN < DeviceCell
    FAMILY = 'tinvn'

    def initialize(*args)
      super
      single_finger!('MPA', 'output stack')
    end

    def pins
      # A, TE_B: gate-pad columns; Y: output strip. Drawn in routing, labelled last.
    end

    def devices
      d = @dv
      l = ->(m) { d[m][:l] }
      @sp = [[['A', l['MPA']], ['TE_B', l['MPT']]], ['VDD', nil, 'Y']]
      @sn = [[['A', l['MNA']], ['te', l['MNT']]], ['VSS', nil, 'Y']]
      @i2 = [[['TE_B', l['MNE']]], ['VSS', 'te']]
      @i2p = [[['TE_B', l['MPE']]], ['VDD', 'te']]
    end

    def placement
      d = @dv
      x0 = island_after(0)
      @sP = island(:p, :lower, x0, d['MPA'][:w], @sp[0], @sp[1], name: 'SP')
      @sN = island(:n, :upper, x0, d['MNA'][:w], @sn[0], @sn[1], name: 'SN')
      @g2 = pad_col_after([@sP.x1, @sN.x1].max)
      @n2, @p2 = pair(:lower, island_after(@g2), d['MNE'][:w], d['MPE'][:w], @i2, @i2p, 'I2')
      self.width = @n2.x1 + island_after(0)
    end

    def routing
      t = ->(i) { track(:lower, i) }  # 0: 1.68 .. 3: 2.94
      u = ->(i) { track(:upper, i) }  # 0: 5.88 1: 5.46 .. 4: 4.20
      to_rail(@n2, 'VSS'); to_rail(@p2, 'VDD')
      join_gate(@n2, @p2, 0)
      to_rail(@sP, 'VDD'); to_rail(@sN, 'VSS')
      join_np(@n2, @p2, 'te')
      low = T['rails']['width'] / 2 + R['M1_b']
      # TE_B: stack PMOS gate pad in g2 (stub under the Y strip), the enable inverter's gate
      # pad the same pad; pin in g2
      yt = gate_pad(@sP, 1, @g2, 'TE_B')
      gate_pad(@n2, 0, @g2, 'TE_B', yc: pad_y(@sP))
      m1v(@g2, low, yt[1])
      pin('TE_B', @g2, low, yt[1])
      # A: PMOS stack pad under its VDD strip, pin down to the rail keep-out; Metal2 up to the
      # NMOS stack pad above the upper stack
      xs = sx(@sP, 'VDD')
      ya = gate_pad(@sP, 0, xs, 'A')
      m1v(xs, low, ya[1])
      pin('A', xs, low, ya[1])
      via(xs, t[0])
      yn = gate_pad(@sN, 0, xs, 'A')
      m2v(xs, t[0] + R['V1_a'] / 2 + R['M2_c1'], u[1], tag: 'm2:A')  # bottom end on the t0 landing (bias keep-out)
      via(xs, u[1]); m1v(xs, u[1], yn[1])
      route_split_stack('Y', t, u)
    end
  end

  CELLS << [TInvN, 'romux_tinvn_1', [1]]
end
