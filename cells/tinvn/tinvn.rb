# romux_tinvn_<drive>: Y = !A when TE_B = 0, else Z. Compact, both halves used:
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

    # output-stack fingers (the family YAML's ng_out); 1: the layout above, 2: the multi-finger layout below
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
      return devices_split if split?
      return devices_multi if fingers > 1
      d = @dv
      l = ->(m) { d[m][:l] }
      @sp = [[[data, l['MPA']], ['TE_B', l['MPT']]], ['VDD', nil, out]]
      @se = [[['TE_B', l['MNE']]], ['te', nil]]
      @sn = [[[data, l['MNA']], ['te', l['MNT']]], ['VSS', nil, out]]
      @ep = [[['TE_B', l['MPE']]], ['te', 'VDD']]
    end

    # lower-half columns: TE_B pin xl, A pin g (between the stack's VDD and Y strips)
    def placement
      return placement_split if split?
      return placement_multi if fingers > 1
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
      return routing_split if split?
      return routing_multi if fingers > 1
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

# Multi-finger output stack (ng_out = 2), one stack row per half:
#   lower half: PMOS row VDD-A-pa-TE_B-out-TE_B-pa-A-VDD; the two TE_B gates joined by a poly
#               strip over the row, the A gates by a poly strip in the channel (A pad and pin
#               left), the pa strips by a Metal1 bar under the row; one TE_B gate's pad under the
#               bar, wired to the TE_B pin right of the row. The empty NMOS row carries the pads.
#   upper half: NMOS row out-te-na-A-VSS-A-na-te-out; each te gate's poly runs outward under
#               the row and rises past the row's end, the two meet above the out bar at the te pad; the na strips by a Metal1
#               bar over the row, the A gates by a poly strip above it, the out strips by a Metal1
#               bar above that (the out pin rises from it). The enable inverter right of the row.
# Three Metal2 jumpers cross the VDD rail, each with one jog on the rail: out, A and TE_B.
module Romux
  class TInvN
    def devices_multi
      d = @dv
      raise "#{@name}: #{fingers} output-stack fingers: only 1 or 2 are drawn" unless fingers == 2
      a = [data, d['MPA'][:l]]
      t = ['TE_B', d['MPT'][:l]]
      @mp = [[a, t, t, a], ['VDD', 'pa', out, 'pa', 'VDD']]
      e = ['te', d['MNT'][:l]]
      b = [data, d['MNA'][:l]]
      @mn = [[e, b, b, e], [out, 'na', 'VSS', 'na', out]]
    end

    # strip centres of an island from its left Activ edge
    def strip_offsets(gates, diffs)
      x = 0
      out = []
      diffs.each_with_index do |_, i|
        x += i.zero? ? R['Cnt_c'] : R['Cnt_f']
        out << x + R['Cnt_a'] / 2
        x += R['Cnt_a'] + R['Cnt_f'] + (gates[i] ? gates[i][1] : 0)
      end
      out
    end

    def placement_multi
      d = @dv
      sw = D['strip_w']
      @eb = T['template_check']['edge_rules'].map { |k| R[k] }.max   # the edge band kept clear
      off = strip_offsets(*@mp)
      raise "#{@name}: PMOS and NMOS stacks differ in strip positions" unless off == strip_offsets(*@mn)
      # lower A pin column left of the pa bar: its Metal1 M1.b from the bar's end
      @xa = grid_at_or_above(@eb + sw / 2)
      lt = d['MNT'][:l]
      # the te poly rises left of the stack, clear of the edge band
      x0 = [@eb + R['Gat_d'] + lt, @xa + sw + R['M1_b'] - off[1]].max
      @xl = x0 - R['Gat_d'] - lt / 2
      ng = fingers
      @sP = island(:p, :lower, x0, d['MPA'][:w] / ng, @mp[0], @mp[1], name: 'SP', spans: p_spans)
      @xc = @sP.strips[2][1]
      @sN = island(:n, :upper, x0, d['MNA'][:w] / ng, @mn[0], @mn[1], name: 'SN', spans: n_spans(d['MNA'][:w] / ng))
      # enable inverter right of the stack, past the te poly that rises beside the stack
      @xg = @sN.x1 + R['Gat_d'] + lt / 2
      xi = @sN.x1 + 2 * R['Gat_d'] + lt
      ei = [[['TE_B', d['MNE'][:l]]], ['te', 'VSS']]
      @eN = island(:n, :upper, xi, d['MNE'][:w], ei[0], ei[1], name: 'EN')
      @eP = island(:p, :upper, xi, d['MPE'][:w], [['TE_B', d['MPE'][:l]]], ['te', 'VDD'], name: 'EP')
      self.width = [@eN.x1, @eP.x1].max + @eb
    end

    # lower TE_B: the pad's wire to the pin right of the row; returns its Via1 (jumper foot)
    def te_b_lower(xtb, ytb, st)
      sw = D['strip_w']
      pm = R['Cnt_a'] / 2 + R['M1_c1']
      xt = grid_at_or_above(st[4] + sw + R['M1_b'])
      m1h(ytb, xtb, xt)
      yj = track(:lower, 3)
      ytop = via_reach(yj, true)
      m1v(xt, ytb - pm, ytop)
      pin('TE_B', xt, ytb - pm, ytop)
      [xt, yj]
    end

    # upper TE_B pad column (the enable inverter's gate) at or right of x
    def te_b_pad_x(x)
      x
    end

    def te_b_upper(xtp, htb); end

    # lower: the out strip and the left VDD strip stop M1.b above the A pin's top and the pa bar
    def p_spans
      t = track(:lower, 1)
      sw = D['strip_w']
      py0 = D['p_y1'] - @dv['MPA'][:w] / fingers
      lo = [via_reach(t, true), py0 + sw / 2].max + R['M1_b'] + R['M1_c1'] - R['Cnt_c']
      { 0 => [lo, D['p_y1']], 2 => [lo, D['p_y1']] }
    end

    # upper: the VSS strip stops M1.b below the na bar (centred on the row's inner edge)
    def n_spans(w)
      ny1 = D['n_y0'] + w
      hi = ny1 - D['strip_w'] / 2 - R['M1_b'] - R['M1_c1'] + R['Cnt_c']
      { 2 => [D['n_y0'], hi] }
    end

    def routing_multi
      sw = D['strip_w']
      c = R['Cnt_a'] / 2
      pm = c + R['M1_c1']                    # pad Metal1 half height
      vl = R['V1_a'] / 2 + R['V1_c1']        # Via1 Metal1 landing half height
      ph = D['pad'] / 2
      t = ->(i) { track(:lower, i) }
      lo, hi = m2_band
      vmin = H - (hi - R['V1_a'] / 2 - R['M2_c1'])   # lowest half-local Via1 y in the upper half
      vmin = Romux.snap(vmin, R['grid'])
      # ================= lower: PMOS stack
      s = @sP
      st = s.strips.map { |_, x| x }
      g = s.gates
      py0 = s.y0
      s.strips.each { |n, x| m1v(x, MID, (s.y0 + s.y1) / 2) if n == 'VDD' }
      # pa bar on the row's lower edge
      ybar = py0
      [1, 3].each { |i| m1v(st[i], ybar - sw / 2, (s.y0 + s.y1) / 2) }
      m1h(ybar, st[1] - sw / 2, st[3] + sw / 2, tag: 'wire:pa')
      # TE_B gates joined over the row
      l = g[1][2] - g[1][1]
      hbox('GatPoly', :lower, g[1][1], s.y1 + R['Gat_d'], g[2][2], s.y1 + R['Gat_d'] + l)
      # TE_B pad under the bar on gate 2, wire to the pin right of the row
      ytb = ybar - sw / 2 - R['M1_b'] - pm
      xtb = (g[2][1] + g[2][2]) / 2
      gate_pad(s, 2, xtb, 'TE_B', yc: ytb)
      tb0 = te_b_lower(xtb, ytb, st)
      # A gates joined by a poly strip under the TE_B pad; A pad and pin at xa
      atop = ytb - ph - R['Gat_b']
      la = g[0][2] - g[0][1]
      yac = @yac = atop - ph
      @a_strip = [atop - la, atop]
      hbox('GatPoly', :lower, [@xa - ph, g[0][1]].min, atop - la, g[3][2], atop)
      [0, 3].each { |i| hbox('GatPoly', :lower, g[i][1], atop - la, g[i][2], py0) }
      box('GatPoly', @xa - ph, yac - ph, @xa + ph, yac + ph)
      poly_cont(@xa, yac, data)
      atp = via_reach(t[1], true)
      m1v(@xa, yac - pm, atp)
      pin('A', @xa, yac - pm, atp) if data == 'A'
      # ================= upper: NMOS stack (half-local y)
      n = @sN
      sn = n.strips.map { |_, x| x }
      gn = n.gates
      to_rail(n, 'VSS')
      # na bar on the row's inner edge
      hb = n.y1
      [1, 3].each { |i| m1v(sn[i], yy(:upper, (n.y0 + n.y1) / 2), yy(:upper, hb + sw / 2)) }
      m1h(yy(:upper, hb), sn[1] - sw / 2, sn[3] + sw / 2, tag: 'wire:na')
      # A pad: a Metal2 pitch left of the out jumper, clear of the bar and of the te gate's cap
      xpa = @xc - R['M2_a'] - R['M2_b']
      hac = [hb + sw / 2 + R['M1_b'] + [pm, vl].max, n.y1 + R['Gat_c'] + R['Gat_b'] + ph, vmin].max
      hac = Romux.snap(hac, R['grid'])
      lb = gn[1][2] - gn[1][1]
      hbox('GatPoly', :upper, [xpa, gn[1][1]].min, hac - lb / 2, gn[2][2], hac + lb / 2)
      [1, 2].each { |i| hbox('GatPoly', :upper, gn[i][1], n.y1, gn[i][2], hac) }
      hbox('GatPoly', :upper, xpa - ph, hac - ph, xpa + ph, hac + ph)
      poly_cont(xpa, yy(:upper, hac), data)
      # out bar above the A pad; out columns from the end strips
      hy = hac + [pm, vl].max + R['M1_b'] + sw / 2
      [0, 4].each { |i| m1v(sn[i], yy(:upper, (n.y0 + n.y1) / 2), yy(:upper, hy)) }
      m1h(yy(:upper, hy), sn[0] - sw / 2, sn[4] + sw / 2)
      # out pin: a grid column rising from the bar
      xyp = grid_at_or_above(@xc - sw / 2)
      yp0 = via_reach(track(:upper, 3), false)
      m1v(xyp, yp0, yy(:upper, hy))
      pin(out, xyp, yp0, yy(:upper, hy))
      # te: gates joined under the row, the strip runs on past the row's end and rises to the
      # te pad above the out bar, wired to the enable inverter's te
      lt = gn[0][2] - gn[0][1]
      ht0 = n.y0 - R['Gat_d'] - lt
      hte = hy + sw / 2 + R['M1_b'] + pm
      xtec = sx(@eN, 'te')
      xte = xtec - sw - R['M1_b']
      # each outer gate's strip runs outward under the row (the inner A gates' caps stay
      # clear), rises past the row's end and meets the other above the out bar
      [[@xl, gn[0][2]], [gn[3][1], @xg]].each do |xa, xb|
        hbox('GatPoly', :upper, [xa, xb].min - ([xa, xb].min == @xl ? lt / 2 : 0), ht0,
             [xa, xb].max + ([xa, xb].max == @xg ? lt / 2 : 0), ht0 + lt)
      end
      [@xl, @xg].each { |x| hbox('GatPoly', :upper, x - lt / 2, ht0, x + lt / 2, hte + lt / 2) }
      hbox('GatPoly', :upper, @xl - lt / 2, hte - lt / 2, @xg + lt / 2, hte + lt / 2)
      hbox('GatPoly', :upper, xte - ph, hte - ph, xte + ph, hte + ph)
      poly_cont(xte, yy(:upper, hte), 'te')
      m1h(yy(:upper, hte), xte, xtec, tag: 'wire:te')
      # enable inverter
      join_gate(@eN, @eP, 0)
      join_np(@eN, @eP, 'te')
      to_rail(@eN, 'VSS'); to_rail(@eP, 'VDD')
      xtp = te_b_pad_x(xtec + sw + R['M1_b'])
      htb = hac
      gate_pad(@eN, 0, xtp, 'TE_B', yc: htb)
      te_b_upper(xtp, htb)
      # M1.d: the upper pads with their Via1 landings grow sideways (the A pad away from the
      # out jumper, the TE_B pad toward the cell edge)
      wd = Romux.snap(R['M1_d'] / (2 * vl), R['grid'])
      box('Metal1', xpa + sw / 2 - wd, yy(:upper, hac) - vl, xpa + sw / 2, yy(:upper, hac) + vl)
      box('Metal1', xtp - sw / 2, yy(:upper, htb) - vl, xtp - sw / 2 + wd, yy(:upper, htb) + vl)
      # ================= jumpers across the VDD rail
      via(@xc, t[3], dir: :v); via(xyp, yy(:upper, hy), dir: :v)
      m2_path([[@xc, t[3]], [@xc, MID], [xyp, MID], [xyp, yy(:upper, hy)]], tag: "m2:#{out}")
      via(@xa, t[1], dir: :v); via(xpa, yy(:upper, hac), dir: :v)
      m2_path([[@xa, t[1]], [@xa, MID], [xpa, MID], [xpa, yy(:upper, hac)]], tag: "m2:#{data}")
      # a Via1 on the innermost track takes a horizontal Metal2 landing (the vertical one
      # would reach into the bias band)
      vdir = tb0[1] - R['V1_a'] / 2 - R['M2_c1'] < lo - 1e-9 ? :h : :v
      via(*tb0, dir: vdir); via(xtp, yy(:upper, htb), dir: :v)
      m2_path([tb0, [tb0[0], MID], [xtp, MID], [xtp, yy(:upper, htb)]], tag: 'm2:TE_B')
    end
  end
end
