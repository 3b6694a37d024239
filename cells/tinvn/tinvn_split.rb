# Output stack of two or more (even) fingers, split by function over the two halves:
#   lower half: the data devices. NMOS row VSS-A-na-A-VSS-...-VSS, PMOS row VDD-A-pa-A-VDD-...
#               shifted right by a Metal1 pitch (so the na via column clears the pa bar; two
#               fingers: rows aligned, the first PMOS strip's contacts start above the A pin). The
#               A gates meet a poly strap in the channel; its pad (the A pin, or the ab pad in
#               tbufn) left of the rows. The na strips join on a Metal1 bar over the NMOS row,
#               the pa strips on one under the PMOS row (both in the channel).
#   upper half: the enable devices. NMOS row na-te-out-te-na-..., PMOS row pa-TE_B-out-TE_B-pa
#               (strips aligned); the na strips join on a Metal1 bar on the VSS-rail side, the
#               pa strips on one on the VDD-rail side, the out strips run N to P through the
#               channel and join on a bar there. The te gates meet a poly strap over the NMOS
#               row, the TE_B gates one under the PMOS row. The enable inverter (te) right of
#               the rows: the te strap ends on a pad beside its te join, the TE_B strap runs on
#               to its gate and a pad past it (the TE_B pin).
# Two Metal2 jumpers cross the VDD rail: na and pa.
module Romux
  class TInvN
    def split?
      fingers >= 2
    end

    # Metal1 y range (half-local) of a contact strip drawn by #contacts over y0..y1
    def strip_m1(y0, y1)
      pitch = R['Cnt_a'] + R['Cnt_b']
      n = ((y1 - y0 - 2 * R['Cnt_c'] + R['Cnt_b']) / pitch + 1e-9).floor
      span = n * R['Cnt_a'] + (n - 1) * R['Cnt_b']
      ys = y0 + (y1 - y0 - span) / 2
      [ys - R['M1_c1'], ys + span + R['M1_c1']]
    end

    def devices_split
      d = @dv
      ng = fingers
      raise "#{@name}: #{ng} fingers: the split layout needs an even count" unless ng.even?
      a = [data, d['MNA'][:l]]
      ap = [data, d['MPA'][:l]]
      @ln = [[a] * ng, (0..ng).map { |i| i.even? ? 'VSS' : 'na' }]
      @lp = [[ap] * ng, (0..ng).map { |i| i.even? ? 'VDD' : 'pa' }]
      e = ['te', d['MNT'][:l]]
      t = ['TE_B', d['MPT'][:l]]
      @un = [[e] * ng, (0..ng).map { |i| i.even? ? 'na' : out }]
      @up = [[t] * ng, (0..ng).map { |i| i.even? ? 'pa' : out }]
    end

    # the strip pitch of a row of 0.13 gates (first strip at s0 from the Activ edge)
    def pitch_of(l)
      R['Cnt_a'] + 2 * R['Cnt_f'] + l
    end

    # x of the lower rows' left Activ edge; tbufn puts its input inverter left of it
    def lower_x0
      s0 = R['Cnt_c'] + R['Cnt_a'] / 2
      grid_at_or_above(@eb + s0) - s0
    end

    def placement_split
      d = @dv
      sw = D['strip_w']
      ng = fingers
      @eb = T['template_check']['edge_rules'].map { |k| R[k] }.max
      s0 = R['Cnt_c'] + R['Cnt_a'] / 2
      wn = d['MNA'][:w] / ng
      wp = d['MPA'][:w] / ng
      # ---- lower
      x0 = lower_x0
      # two fingers: one na and one pa strip, no bars; the rows stay aligned and the na via
      # moves one strip right (see routing_split)
      @doff = ng > 2 ? sw + R['M1_b'] : 0.0
      @lN = island(:n, :lower, x0, wn, @ln[0], @ln[1], name: 'LN')
      @lP = island(:p, :lower, x0 + @doff, wp, @lp[0], @lp[1], name: 'LP', spans: a_pin_spans(wp))
      # ---- upper: an out strip on the pin grid
      pu = pitch_of(d['MNT'][:l])
      raise "#{@name}: upper strips differ" unless (pu - pitch_of(d['MPT'][:l])).abs < 1e-9
      xm = (0...ng / 2).map do |k|
        o = s0 + pu * (2 * k + 1)
        grid_at_or_above(@eb + o) - o
      end.min
      # Y strips: spans clear of the rail-side bars
      rw = T['rails']['width'] / 2
      @nbar = [rw + R['M1_e'], rw + R['M1_e'] + sw]                       # na bar (half-local)
      @pbar = [MID - rw - R['M1_e'] - sw, MID - rw - R['M1_e']]           # pa bar
      ny1 = D['n_y0'] + wn
      py0 = D['p_y1'] - wp
      ysn = [@nbar[1] + R['M1_b'] + R['M1_c1'] - R['Cnt_c'], ny1]
      ysp = [py0, @pbar[0] - R['M1_b'] - R['M1_c1'] + R['Cnt_c']]
      sn = {}; sp = {}
      (0..ng).each { |i| next if i.even?; sn[i] = ysn; sp[i] = ysp }
      @uN = island(:n, :upper, xm, wn, @un[0], @un[1], name: 'UN', spans: sn)
      @uP = island(:p, :upper, xm, wp, @up[0], @up[1], name: 'UP', spans: sp)
      # enable inverter right of the rows
      xi = [@uN.x1, @uP.x1].max + R['Act_b']
      if swap_upper?
        # the te pad (Gat.b left of the inverter gate) clears the na stub on the last upper na
        # strip by M1.b
        xl = @uN.strips.select { |net, _| net == 'na' }.last[1]
        xp = xl + sw + R['M1_b'] + R['Gat_b'] + D['pad'] / 2 - (R['Cnt_c'] + R['Cnt_a'] + R['Cnt_f'])
        xi = [xi, Romux.snap(xp, R['grid'])].max
      end
      @eN = island(:n, :upper, xi, d['MNE'][:w], [['TE_B', d['MNE'][:l]]], ['te', 'VSS'], name: 'EN')
      @eP = island(:p, :upper, xi, d['MPE'][:w], [['TE_B', d['MPE'][:l]]], ['te', 'VDD'], name: 'EP')
      @xtb = grid_at_or_above(sx(@eN, 'te') + sw + R['M1_b'])      # TE_B pad and pin column
      self.width = [@lN.x1, @lP.x1, @eN.x1, @eP.x1].max + @eb
      self.width = [width, @xtb + D['pad'] / 2 + @eb].max
    end

    # two fingers: the rows stay aligned, so the A pin (on the first strip column, in the
    # channel up to the second lower track) meets the first PMOS strip (VDD): that strip's
    # contacts and Metal1 start M1.b above the pin's top
    def a_pin_spans(wp)
      return {} unless data == 'A' && @doff.zero?
      top = via_reach(track(:lower, 1), true) + R['M1_b']
      y1 = D['p_y1']
      y0 = ((top - R['Cnt_a']) / R['grid']).floor * R['grid']
      y0 += R['grid'] while !on_grid?(strip_m1(y0, y1)[0]) || strip_m1(y0, y1)[0] < top - 1e-9
      raise "#{@name}: the first PMOS strip keeps no contact above the A pin" if y1 - y0 < R['Cnt_a'] + 2 * R['Cnt_c'] - 1e-9
      { 0 => [y0, y1] }
    end

    # two fingers: the lower na via sits on the strip right of the na strip, the lower pa via
    # on the pa strip. When the pa jumper's jog at the rail toward the last upper na strip
    # would meet the na jumper, the upper vias swap ends (na on the last upper na strip, pa on
    # the bar at the first) and the jumpers run without crossing
    def swap_upper?
      return false unless fingers == 2
      i = @lN.strips.index { |net, _| net == 'na' }
      xnl = @lN.strips[i + 1][1]
      xpl = @lP.strips.find { |net, _| net == 'pa' }[1]
      xlast = @uN.strips.select { |net, _| net == 'na' }.last[1]
      xnl > xpl && xlast > xnl - R['M2_a'] - R['M2_b']
    end

    def on_grid?(v)
      ((v / R['grid']).round * R['grid'] - v).abs < 1e-6
    end

    def routing_split
      sw = D['strip_w']
      ph = D['pad'] / 2
      pm = R['Cnt_a'] / 2 + R['M1_c1']
      vl = R['V1_a'] / 2 + R['V1_c1']
      lo, hi = m2_band
      vmin = Romux.snap(lo + R['V1_a'] / 2 + R['M2_c1'], R['grid'])   # lowest lower-half Via1 y
      t = ->(i) { track(:lower, i) }
      s0 = R['Cnt_c'] + R['Cnt_a'] / 2
      # ================= lower
      n = @lN; p = @lP
      nx = n.strips.map { |_, x| x }
      px = p.strips.map { |_, x| x }
      n.strips.each { |net, x| m1v(x, 0.0, (n.y0 + n.y1) / 2) if net == 'VSS' }
      p.strips.each { |net, x| m1v(x, MID, (p.y0 + p.y1) / 2) if net == 'VDD' }
      ntop = strip_m1(n.y0, n.y1)[1]
      pbot = strip_m1(p.y0, p.y1)[0]
      nb = [ntop + R['M1_b'], ntop + R['M1_b'] + sw]
      pb = [pbot - R['M1_b'] - sw, pbot - R['M1_b']]
      raise "#{@name}: lower bars too close" if pb[0] - nb[1] < R['M1_b'] - 1e-9
      na = n.strips.select { |net, _| net == 'na' }.map { |_, x| x }
      pa = p.strips.select { |net, _| net == 'pa' }.map { |_, x| x }
      na.each { |x| m1v(x, (n.y0 + n.y1) / 2, nb[1]) }
      m1h((nb[0] + nb[1]) / 2, na.first - sw / 2, na.last + sw / 2, tag: 'wire:na')
      pa.each { |x| m1v(x, (p.y0 + p.y1) / 2, pb[0]) }
      m1h((pb[0] + pb[1]) / 2, pa.first - sw / 2, pa.last + sw / 2, tag: 'wire:pa')
      ynl = [vmin, nb[1] - vl].max
      if na.size > 1
        # na via on the first na strip, above the bar (clear of the pa bar by the row shift)
        xnl = na.first
        raise "#{@name}: na column meets the pa bar" if pa.first - sw / 2 - (xnl + sw / 2) < R['M1_b'] - 1e-9
        xpl = xnl + R['M2_a'] + R['M2_b']
        ypl = [vmin, (pb[0] + pb[1]) / 2].max
        raise "#{@name}: pa via off its bar" if xpl < pa.first - 1e-9 || xpl > pa.last + 1e-9
      else
        # one na strip under the one pa strip: the na bar runs on to the next strip column,
        # the na via rises there; the pa via sits high on the pa strip
        xnl = n.strips[n.strips.index { |net, _| net == 'na' } + 1][1]
        m1h((nb[0] + nb[1]) / 2, na.first, xnl + sw / 2)
        xpl = pa.first
        ypl = t[3]
        raise "#{@name}: pa via off its strip" if ypl + vl > strip_m1(p.y0, p.y1)[1] + 1e-9
      end
      m1v(xnl, nb[0], ynl + vl)
      # data strap and pad left of the rows
      yc = Romux.snap((n.y1 + p.y0) / 2, R['grid'])
      la = n.gates[0][2] - n.gates[0][1]
      xpad = n.x0 + s0
      gx = (n.gates + p.gates).map { |_, a, b| [a, b] }
      box('GatPoly', xpad - ph, yc - la / 2, gx.map(&:last).max, yc + la / 2)
      n.gates.each { |_, a, b| box('GatPoly', a, n.y1 + R['Gat_c'], b, yc + la / 2) }
      p.gates.each { |_, a, b| box('GatPoly', a, yc - la / 2, b, p.y0 - R['Gat_c']) }
      # the pad widens to the nearest gate (no poly notch below Gat.b)
      gnear = gx.min_by(&:first)
      box('GatPoly', xpad - ph, yc - ph, [xpad + ph, gnear[1]].max, yc + ph)
      poly_cont(xpad, yc, data)
      @lpad = [xpad, yc]
      if data == 'A'
        y0 = via_reach(t[0], false)
        y1 = via_reach(t[1], true)
        m1v(xpad, y0, y1)
        pin('A', xpad, y0, y1)
      end
      # ================= upper (half-local y)
      un = @uN; up = @uP
      uy = ->(h) { yy(:upper, h) }
      un.strips.each do |net, x|
        m1v(x, uy[(un.y0 + un.y1) / 2], uy[(@nbar[0] + @nbar[1]) / 2]) if net == 'na'
      end
      up.strips.each do |net, x|
        m1v(x, uy[(up.y0 + up.y1) / 2], uy[(@pbar[0] + @pbar[1]) / 2]) if net == 'pa'
      end
      nau = un.strips.select { |net, _| net == 'na' }.map { |_, x| x }
      hbox('Metal1', :upper, nau.first - sw / 2, @nbar[0], nau.last + sw / 2, @nbar[1])
      hbox('Metal1', :upper, nau.first - sw / 2, @pbar[0], nau.last + sw / 2, @pbar[1])
      # out columns N to P, a bar in the channel
      ys = un.strips.select { |net, _| net == out }.map { |_, x| x }
      lt = un.gates[0][2] - un.gates[0][1]
      ltb = up.gates[0][2] - up.gates[0][1]
      tes = [un.y1 + R['Gat_d'], un.y1 + R['Gat_d'] + lt]                 # te strap
      tbs = [up.y0 - R['Gat_d'] - ltb, up.y0 - R['Gat_d']]                # TE_B strap
      hte = tbs[0] - R['Gat_b'] - ph                                       # te pad centre
      raise "#{@name}: te pad off its strap" if hte - ph > tes[1] + 1e-9
      ymn = strip_m1(*sn_span(un)).sum / 2
      ymp = strip_m1(*sp_span(up)).sum / 2
      ys.each { |x| m1v(x, uy[ymn], uy[ymp]) }
      hyb = hte
      m1h(uy[hyb], ys.first - sw / 2, ys.last + sw / 2) if ys.size > 1
      # the out pin: the out column on the grid
      xo = ys.find { |x| ((x / T['pins']['x_grid']).round * T['pins']['x_grid'] - x).abs < 1e-6 }
      raise "#{@name}: no out strip on the pin grid" unless xo
      oy0 = via_reach(track(:upper, 2), false)
      oy1 = via_reach(track(:upper, 0), true)
      pin(out, xo, oy0, oy1)
      # te strap and pad
      xte = sx(@eN, 'te')
      gi = @eN.gates[0]
      xtp = gi[1] - R['Gat_b'] - ph
      hbox('GatPoly', :upper, un.gates.first[1], tes[0], xtp, tes[1])
      un.gates.each { |_, a, b| hbox('GatPoly', :upper, a, un.y1 + R['Gat_c'], b, tes[1]) }
      hbox('GatPoly', :upper, xtp - ph, hte - ph, xtp + ph, hte + ph)
      poly_cont(xtp, uy[hte], 'te')
      # te column: the N strip up to the pad (wire:te), the pad up to the P strip
      m1v(xte, uy[(@eN.y0 + @eN.y1) / 2], uy[hte - pm], tag: 'wire:te')
      m1v(xte, uy[hte - pm], uy[(@eP.y0 + @eP.y1) / 2])
      m1h(uy[hte], xtp, xte)
      # enable inverter
      join_gate(@eN, @eP, 0)
      to_rail(@eN, 'VSS'); to_rail(@eP, 'VDD')
      # TE_B strap under the PMOS row on to the inverter gate and the pad past it (the pin)
      htb = (tbs[0] + tbs[1]) / 2
      hbox('GatPoly', :upper, up.gates.first[1], tbs[0], @xtb + ph, tbs[1])
      up.gates.each { |_, a, b| hbox('GatPoly', :upper, a, tbs[0], b, up.y0 - R['Gat_c']) }
      hbox('GatPoly', :upper, @xtb - ph, htb - ph, @xtb + ph, htb + ph)
      poly_cont(@xtb, uy[htb], 'TE_B')
      ty0 = via_reach(track(:upper, 1), false)
      ty1 = via_reach(track(:upper, 0), true)
      m1v(@xtb, ty0, ty1)
      pin('TE_B', @xtb, ty0, ty1)
      # na stub on the first upper na strip, pa via on the pa bar; two fingers with the lower
      # na via right of the lower pa via swap the ends (na on the last upper na strip, pa on
      # the bar at the first), so the jumpers do not cross
      swap = swap_upper?
      xnu = swap ? nau.last : nau.first
      hnu = [vmin, @nbar[1] - vl].max
      m1v(xnu, uy[@nbar[0]], uy[hnu + vl])
      hpu = [MID - T['rails']['width'] / 2 - R['M1_e'] - vl, (@pbar[0] + @pbar[1]) / 2].min
      hpu = (hpu / R['grid'] + 1e-9).floor * R['grid']
      xpu = na.size > 1 ? xpl : (swap ? nau.first : nau.last)
      raise "#{@name}: upper pa via off its bar" if xpu < nau.first - 1e-9 || xpu > nau.last + 1e-9
      raise "#{@name}: upper pa via too near the na column" if (xpu - xnu).abs < R['M2_a'] + R['M2_b'] - 1e-9
      # ================= jumpers
      via(xnl, ynl, dir: :v); via(xnu, uy[hnu], dir: :v)
      yjn = MID
      if na.size == 1 && !swap
        # the na jog passes over the pa jumper's upper via, below the out pin's tracks
        e2 = R['V1_a'] / 2 + R['M2_c1']
        yjn = Romux.snap(uy[hpu] + e2 + R['M2_b'] + R['M2_a'] / 2, R['grid'])
      end
      m2_path([[xnl, ynl], [xnl, yjn], [xnu, yjn], [xnu, uy[hnu]]], tag: 'm2:na')
      via(xpl, ypl, dir: :v); via(xpu, uy[hpu], dir: :v)
      m2_path([[xpl, ypl], [xpl, MID], [xpu, MID], [xpu, uy[hpu]]], tag: 'm2:pa')
    end

    def sn_span(isl)
      [@nbar[1] + R['M1_b'] + R['M1_c1'] - R['Cnt_c'], isl.y1]
    end

    def sp_span(isl)
      [isl.y0, @pbar[0] - R['M1_b'] - R['M1_c1'] + R['Cnt_c']]
    end
  end
end
