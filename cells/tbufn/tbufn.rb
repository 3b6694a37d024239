# romux_tbufn_<drive>: X = A when TE_B = 0, else Z.
# The output stack does not fit as one N/P column (two series gates per device need their pads
# on both sides of the N-P gap), so it is split over the halves:
#   lower half: [pad A | INV A -> ab] [PMOS stack VDD-ab-pa-TE_B-X] [pad TE_B | INV TE_B -> te]
#   upper half: NMOS stack VSS-ab-na-te-X in the NMOS row above the PMOS stack.
# Each stack has its pads on its inner side (below the lower PMOS, above the upper NMOS) where
# the other device row is empty: the ab pad under the rail strip, the second gate's pad one
# column past the X strip (poly stub under it). TE_B is one Metal1 column (pin, stack pad and
# the enable inverter's gate); ab, te and X cross between the halves on Metal2.
require_relative '../../layout/lib/romux_layout'

module Romux
  class TBufN < DeviceCell
    FAMILY = 'tbufn'

    def initialize(*args)
      super
      single_finger!('MPA', 'output stack')
    end

    def devices
      d = @dv
      l = ->(m) { d[m][:l] }
      @i1 = [[['A', l['MNI']]], ['VSS', 'ab']]
      @i1p = [[['A', l['MPI']]], ['VDD', 'ab']]
      @sp = [[['ab', l['MPA']], ['TE_B', l['MPT']]], ['VDD', nil, 'X']]
      @sn = [[['ab', l['MNA']], ['te', l['MNT']]], ['VSS', nil, 'X']]
      @i2 = [[['TE_B', l['MNE']]], ['VSS', 'te']]
      @i2p = [[['TE_B', l['MPE']]], ['VDD', 'te']]
    end

    def placement
      d = @dv
      @g0 = T['devices']['edge_margin']
      @n1, @p1 = pair(:lower, island_after(@g0), d['MNI'][:w], d['MPI'][:w], @i1, @i1p, 'I1')
      @g1 = pad_col_after(@n1.x1)
      x0 = island_after(@g1)
      @sP = island(:p, :lower, x0, d['MPA'][:w], @sp[0], @sp[1], name: 'SP')
      @sN = island(:n, :upper, x0, d['MNA'][:w], @sn[0], @sn[1], name: 'SN')
      @g2 = pad_col_after([@sP.x1, @sN.x1].max)
      @n2, @p2 = pair(:lower, island_after(@g2), d['MNE'][:w], d['MPE'][:w], @i2, @i2p, 'I2')
      self.width = @n2.x1 + island_after(0)
    end

    def routing
      lo = :lower
      t = ->(i) { track(lo, i) }      # 0: 1.68 .. 3: 2.94
      u = ->(i) { track(:upper, i) }  # 0: 5.88 1: 5.46 .. 4: 4.20
      [[@n1, @p1], [@n2, @p2]].each do |n, p|
        to_rail(n, 'VSS'); to_rail(p, 'VDD')
        join_gate(n, p, 0)
      end
      to_rail(@sP, 'VDD'); to_rail(@sN, 'VSS')
      join_np(@n1, @p1, 'ab'); join_np(@n2, @p2, 'te')
      low = T['rails']['width'] / 2 + R['M1_b']
      # A: shared gate of the input inverter, pad and pin in g0
      ya = gate_pad(@n1, 0, @g0, 'A')
      m1v(@g0, low, ya[1])
      pin('A', @g0, low, ya[1])
      # TE_B: stack PMOS gate pad in g2 (stub under the X strip); the enable inverter's gate
      # pad is the same pad (same y); pin in g2
      yt = gate_pad(@sP, 1, @g2, 'TE_B')
      gate_pad(@n2, 0, @g2, 'TE_B', yc: pad_y(@sP))
      m1v(@g2, low, yt[1])
      pin('TE_B', @g2, low, yt[1])
      # ab: inverter output -> PMOS stack pad (under its VDD strip) on t0, up to the NMOS pad
      xs = sx(@sP, 'VDD')
      xab = sx(@n1, 'ab')
      yb = gate_pad(@sP, 0, xs, 'ab')
      m1v(xs, yb[1] - min_m1_len, yb[1])   # M1.d
      via(xab, t[0]); via(xs, t[0])
      m2h(t[0], xab, xs, tag: 'm2:ab:a')
      yn = gate_pad(@sN, 0, xs, 'ab')
      m2v(xs, t[0] + R['V1_a'] / 2 + R['M2_c1'], u[1], tag: 'm2:ab:b')  # bottom end on the t0 landing (bias keep-out)
      via(xs, u[1]); m1v(xs, u[1], yn[1])
      route_split_stack('X', t, u)
    end
  end

  CELLS << [TBufN, 'romux_tbufn_1', [1]]
end
