# romux_keeper_1: bus keeper, both halves used (3 sites).
#   lower half: sense inverter Z -> zb, one N/P column [zb | Z | VSS/VDD]; Z is the gate's
#               pad column on the pin grid in the channel (the pin).
#   upper half: weak feedback inverter zb -> Z, one N/P column [VSS/VDD | zb | Z]; its long
#               gate is wide enough to take the zb Cont on its own poly in the channel.
# Two Metal2 jumpers cross the VDD rail: zb (sense drains up to the feedback gate) and Z
# (feedback drains down to the pin column).
require_relative '../../layout/lib/romux_compact'

module Romux
  class Keeper < DeviceCell
    FAMILY = 'keeper'

    def devices
      d = @dv
      l = ->(m) { d[m][:l] }
      @i1 = [[['Z', l['MNS']]], ['zb', 'VSS']]
      @i1p = [[['Z', l['MPS']]], ['zb', 'VDD']]
      @i2 = [[['zb', l['MNF']]], ['VSS', 'Z']]
      @i2p = [[['zb', l['MPF']]], ['VDD', 'Z']]
    end

    # both halves start and end one edge band (template_check edge_rules) inside the side edges:
    # their columns differ, so nothing of either may reach into the band that must read the
    # same in both halves
    def edge_x
      [super, T['template_check']['edge_rules'].map { |k| R[k] }.max].max
    end

    def placement
      d = @dv
      # the sense pull-up's VDD Cont at the top of its Activ: its strip then clears the Z
      # jumper's lower Via1 landing, which sits under it
      @n1 = island(:n, :lower, edge_x, d['MNS'][:w], @i1[0], @i1[1], name: 'SN')
      @p1 = island(:p, :lower, edge_x, d['MPS'][:w], @i1p[0], @i1p[1], name: 'SP',
                   spans: { 1 => [D['p_y1'] - R['Cnt_a'] - 2 * R['Cnt_c'], D['p_y1']] })
      @n2, @p2 = pair(:upper, edge_x, d['MNF'][:w], d['MPF'][:w], @i2, @i2p, 'F')
      # Z pad column: first pin-grid line whose pad Metal1 clears the zb join
      @gz = grid_at_or_above(sx(@n1, 'zb') + D['strip_w'] + R['M1_b'])
      self.width = [@n1.x1, @n2.x1, @gz + D['pad'] / 2].max + edge_x
    end

    def routing
      t = ->(i) { track(:lower, i) }
      u = ->(i) { track(:upper, i) }
      [[@n1, @p1], [@n2, @p2]].each do |n, p|
        to_rail(n, 'VSS'); to_rail(p, 'VDD')
        join_gate(n, p, 0)
      end
      join_np(@n1, @p1, 'zb'); join_np(@n2, @p2, 'Z')
      # Z: sense gate pad in the pin column; the pin holds two Metal2 track landings
      yz = gate_pad(@n1, 0, @gz, 'Z')
      top = via_reach(t[1], true)
      m1v(@gz, yz[0], top)
      pin('Z', @gz, yz[0], top)
      # Z jumper: its Via1 one Metal2 space above the pin's upper track, so both of the pin's
      # track crossings stay free for a router's Metal2
      xz = sx(@n2, 'Z')
      e = R['V1_a'] / 2 + R['M2_c1']
      yv = Romux.snap(t[1] + R['M2_a'] / 2 + R['M2_b'] + e, R['grid'])
      m1h(t[1], @gz, xz)
      m1v(xz, t[1], yv)
      jumper(xz, yv, u[1], tag: 'm2:Z')
      # zb: sense drains -> Metal2 -> the feedback gate's Cont in the upper channel
      xb = sx(@n1, 'zb')
      jumper(xb, t[3], u[2], tag: 'm2:zb')
      # the feedback gate's Cont: on the gate's centre if its landing clears the Z strip, else
      # slid toward the supply column (no Metal1 there in the channel), on a GatPoly pad
      g = @n2.gates[0]
      xg = [(g[1] + g[2]) / 2, sx(@n2, 'Z') - D['strip_w'] - R['M1_b']].min
      box('GatPoly', xg - D['pad'] / 2, u[2] - D['pad'] / 2, xg + D['pad'] / 2, u[2] + D['pad'] / 2)
      poly_cont(xg, u[2], 'zb')
      # the wire as tall as the Cont landing: no Metal1 notch between the two landings
      m = R['Cnt_a'] / 2 + R['M1_c1']
      box('Metal1', xb, u[2] - m, xg, u[2] + m, tag: 'wire:zb')
    end
  end

  CELLS << [Keeper, 'romux_keeper_1', [1]]
end
