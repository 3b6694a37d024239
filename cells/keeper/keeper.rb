# romux_keeper_1: bus keeper. Lower half: [pad Z | INV Z -> zb] [pad zb | feedback INV zb -> Z];
# the upper half holds only the rails and taps.
# The feedback pair is 0.15 um wide with L = 1 um: its islands are dog-bones (the Activ widens
# under the contact strips, Cell#island). Z is one Metal1 column (pin and the sense gate's
# pad) joined to the feedback drains on Metal2; zb runs on Metal1 from the sense drains to the
# feedback gate's pad.
require_relative '../../layout/lib/romux_layout'

module Romux
  class Keeper < DeviceCell
    FAMILY = 'keeper'

    def pins
      # Z: the sense gate's pad column. Drawn in routing, labelled last.
    end

    def devices
      d = @dv
      l = ->(m) { d[m][:l] }
      @i1 = [[['Z', l['MNS']]], ['VSS', 'zb']]
      @i1p = [[['Z', l['MPS']]], ['VDD', 'zb']]
      @i2 = [[['zb', l['MNF']]], ['Z', 'VSS']]
      @i2p = [[['zb', l['MPF']]], ['Z', 'VDD']]
    end

    def placement
      d = @dv
      @g0 = T['devices']['edge_margin']
      @n1, @p1 = pair(:lower, island_after(@g0), d['MNS'][:w], d['MPS'][:w], @i1, @i1p, 'S')
      @g1 = pad_col_after(@n1.x1)
      @n2, @p2 = pair(:lower, island_after(@g1), d['MNF'][:w], d['MPF'][:w], @i2, @i2p, 'F')
      self.width = @n2.x1 + island_after(0)
    end

    def routing
      t = ->(i) { track(:lower, i) }
      [[@n1, @p1], [@n2, @p2]].each do |n, p|
        to_rail(n, 'VSS'); to_rail(p, 'VDD')
        join_gate(n, p, 0)
      end
      join_np(@n1, @p1, 'zb'); join_np(@n2, @p2, 'Z')
      low = T['rails']['width'] / 2 + R['M1_b']
      # Z: sense gate pad in g0, the column up to t0; Metal2 on t0 to the feedback drains
      gate_pad(@n1, 0, @g0, 'Z')
      m1v(@g0, low, t[0])
      via(@g0, t[0]); via(sx(@n2, 'Z'), t[0])
      m2h(t[0], @g0, sx(@n2, 'Z'), tag: 'm2:Z')
      pin('Z', @g0, low, t[0])
      # zb: feedback gate pad in g1, Metal1 across from the sense drains at the pad's y
      yz = gate_pad(@n2, 0, @g1, 'zb')
      m1h((yz[0] + yz[1]) / 2, sx(@n1, 'zb'), @g1)
    end
  end

  CELLS << [Keeper, 'romux_keeper_1', [1]]
end
