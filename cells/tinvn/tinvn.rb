# romux_tinvn_<drive>: Y = !A when TE_B = 0, else Z. One output-stack finger (tinvn_1) is drawn
# here; two whole stacks (the schematic's second stack, ng_2: tinvn_2) take the layout of
# tinvn_halves.rb, two or more fingers of one stack (tinvn_4) the split layout of
# tinvn_split.rb. Compact, both halves used:
#   lower half: the PMOS stack VDD-A-pa-TE_B-Y alone in the PMOS row; the empty NMOS row
#               below it carries the TE_B gate's pad and wire to its pin. Pins: TE_B left of
#               the stack, A between the VDD and Y strips (over pa), Y on the Y strip.
#   upper half: the NMOS stack VSS-A-na-te-Y in the NMOS row with the enable inverter's NMOS
#               sharing its VSS strip (te | TE_B | VSS | A | na | te | Y), the inverter's PMOS
#               above it (same TE_B poly). Channel: the TE_B pad next to the te N-P join,
#               the te wire to the te gate's pad below it, and the A pad below that (the A
#               gate poly passes the inverter PMOS at Gat.d: the VSS diffusion is widened).
# Three Metal2 jumpers cross the VDD rail: A (straight), Y (straight), TE_B (one jog).
require_relative '../../layout/lib/romux_compact'

module Romux
  class TInvN < DeviceCell
    FAMILY = 'tinvn'

    # output-stack fingers (the family YAML's ng_out); 1: the layout above (or, with a second
    # stack, tinvn_halves.rb), 2 or more: the split layout (tinvn_split.rb)
    def fingers
      @dv['MPA'][:ng]
    end

    # the output stack's data input: the pin A here; tbufn (a subclass) feeds it from its
    # input inverter (net ab)
    def data
      'A'
    end

    # the output net
    def out
      'Y'
    end

    def devices
      return devices_halves if halves?
      return devices_split if split?
      d = @dv
      l = ->(m) { d[m][:l] }
      @sp = [[[data, l['MPA']], ['TE_B', l['MPT']]], ['VDD', nil, out]]
      @se = [[['TE_B', l['MNE']]], ['te', nil]]
      @sn = [[[data, l['MNA']], ['te', l['MNT']]], ['VSS', nil, out]]
      @ep = [[['TE_B', l['MPE']]], ['te', 'VDD']]
    end

    # lower-half columns: TE_B pin xl, A pin g (between the stack's VDD and Y strips)
    def placement
      return placement_halves if halves?
      return placement_split if split?
      d = @dv
      sw = D['strip_w']
      @cc = sw + R['M1_b']                               # Metal1 centre-to-centre
      s0 = R['Cnt_c'] + R['Cnt_a'] / 2                   # an end strip's centre from the Activ edge
      wp = Cell.island_w(*@sp)
      raise "#{@name}: no room for a pin between the stack's strips" if wp / 2 - s0 < @cc - 1e-9
      @xl = grid_at_or_above(R['M1_b'] / 2 + sw / 2)
      @g = grid_at_or_above(@xl + @cc - s0 + wp / 2)
      @sP = island(:p, :lower, @g - wp / 2, d['MPA'][:w], @sp[0], @sp[1], name: 'SP')
      # upper half: A pad on the lower A column, so the A and Y jumpers run straight
      c = R['Cnt_a'] / 2
      g1b = R['Cnt_c'] + R['Cnt_a'] + R['Cnt_f'] + @se[0][0][1]
      vss = g1b + R['Gat_d'] + R['Cnt_c'] + c            # the stack island starts Gat.d past the TE_B gate
      g2a = vss + c + R['Cnt_f']
      g2b = g2a + @sn[0][0][1]
      yr = g2b + R['Gat_b'] + @sn[0][1][1] + R['Cnt_f'] + c
      xa = yr - (sx(@sP, out) - @g)
      ph = D['pad'] / 2
      lo = vss + c + R['Cnt_c'] + R['Gat_d'] + ph        # pad beside the inverter PMOS
      unless xa.between?(lo - 1e-9, g2b + ph + 1e-9) && yr - xa >= R['M2_a'] + R['M2_b'] - 1e-9
        raise "#{@name}: upper A pad cannot sit on the lower A column"
      end
      x0 = @g - xa
      # the inverter NMOS (narrower) and the stack share the VSS diffusion: one stepped Activ
      @sE = island(:n, :upper, x0, d['MNE'][:w], @se[0], @se[1], name: 'SE')
      @sN = island(:n, :upper, @sE.gates[0][2] + R['Gat_d'], d['MNA'][:w], @sn[0], @sn[1], name: 'SN')
      @eP = island(:p, :upper, x0, d['MPE'][:w], @ep[0], @ep[1], name: 'EP')
      ypin = [@xl, @g, sx(@sP, out)].max + sw / 2 + R['M1_b'] / 2
      self.width = [[@sP.x1, @sN.x1, @eP.x1].max + edge_x, ypin].max
    end

    def routing
      return routing_halves if halves?
      return routing_split if split?
      t = ->(i) { track(:lower, i) }
      sw = D['strip_w']
      @xt = (@sP.gates[1][1] + @sP.gates[1][2]) / 2
      pm = R['Cnt_a'] / 2 + R['M1_c1']                   # pad Metal1 half height
      ph = D['pad'] / 2
      to_rail(@sP, 'VDD'); to_rail(@sN, 'VSS'); to_rail(@eP, 'VDD')
      join_gate(@sE, @eP, 0)
      join_np(@sE, @eP, 'te')
      yj = t[3]                                           # lower jumper landings
      ybot = via_reach(t[0], false)
      ytop = via_reach(yj, true)
      # ---- lower: A pad left of its gate (P side), barred to the A pin column
      ga = @sP.gates[0]
      gt = @sP.gates[1]
      xa = gt[1] - R['Gat_b'] - ph
      ya = gate_pad(@sP, 0, xa, data)
      box('Metal1', xa, ya[0], @g, ya[1])               # bar at the pad's full height (no notch)
      @ybot_g ||= ybot
      m1v(@g, @ybot_g, ytop)
      pin('A', @g, ybot, ytop) if data == 'A'
      # ---- lower: TE_B pad at the foot of its gate, wire and pin column at xl
      yt = T['pins']['y_extent'][0] + pm
      xt = @xt = (gt[1] + gt[2]) / 2
      gate_pad(@sP, 1, xt, 'TE_B', yc: yt)
      m1h(yt, @xl, xt)
      m1v(@xl, yt - pm, ytop)
      pin('TE_B', @xl, yt - pm, ytop)
      # ---- lower: Y pin on the grid over the Y strip
      xy = sx(@sP, out)
      xyp = grid_at_or_above(xy - sw / 2)
      raise "#{@name}: Y pin column off its strip" if (xyp - xy).abs > sw / 2
      m1v(xyp, ybot, ytop)
      pin(out, xyp, ybot, ytop)
      # ---- upper channel
      _, hi = m2_band
      e = R['V1_a'] / 2 + R['M2_c1']
      yv = ((hi - e) / R['grid'] + 1e-9).floor * R['grid']   # highest Via1 under the band edge
      hv = H - yv                                             # its half-local y
      xte_j = sx(@sE, 'te')
      # TE_B pad beside the te join; its Via1 just above it
      xtb = xte_j + @cc
      gate_pad(@sE, 0, xtb, 'TE_B', yc: pad_y(@sN))
      via(xtb, yv, dir: :v)
      # te wire below the TE_B via, to the te gate's pad past the A gate poly
      g2 = @sN.gates[0]
      hte = hv + R['V1_a'] / 2 + R['V1_c1'] + R['M1_b'] + pm
      xte = g2[2] + R['Gat_b'] + ph
      gate_pad(@sN, 1, xte, 'te', yc: hte)
      m1h(yy(:upper, hte), xte_j, xte, tag: 'wire:te')
      # A pad below the te pad (poly apart by Gat.b)
      hA = hte + 2 * ph + R['Gat_b']
      gate_pad(@sN, 0, @g, data, yc: hA)
      ya_u = @ya_u = yy(:upper, hA)
      m1v(@g, ya_u - min_m1_len, ya_u)                   # M1.d: the pad and its via landing grow toward VDD
      # Y strip down to its Via1
      xyu = sx(@sN, out)
      m1v(xyu, yy(:upper, (@sN.y0 + @sN.y1) / 2), yv)
      # ---- jumpers across the VDD rail
      # the data jumper lands one track below the out jumper: two Via1 at the minimum space
      # (V1.b) side by side read as one contact in Magic's extraction, which shorts them
      yd = t[2]
      via(@g, yd, dir: :v); via(@g, ya_u, dir: :v)
      m2v(@g, yd, ya_u, tag: "m2:#{data}")
      via(xy, yj, dir: :v); via(xyu, yv, dir: :v)
      m2_path([[xy, yj], [xyu, yj], [xyu, yv]], tag: "m2:#{out}")
      via(@xl, yj, dir: :v)
      m2_path([[@xl, yj], [@xl, MID], [xtb, MID], [xtb, yv]], tag: 'm2:TE_B')
    end
  end

  CELLS << [TInvN, 'romux_tinvn_1', [1]]
  CELLS << [TInvN, 'romux_tinvn_2', [2]]
  CELLS << [TInvN, 'romux_tinvn_4', [4]]
end

require_relative 'tinvn_split'
require_relative 'tinvn_halves'
