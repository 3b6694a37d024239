# Two whole output stacks (drive 2: MPA/MPT/MNT/MNA and MPA2/MPT2/MNT2/MNA2 of tinvn.yaml, each
# with its own uncontacted inner node), one row each:
#   lower half: the two PMOS stacks mirrored about a shared Y strip in the PMOS row,
#               VDD | A | (pa) | TE_B | Y | TE_B | (pb) | A | VDD, the row raised to the ntap
#               keep-out (Gat.d + Gat.c below the ntap). Channel below it: the inner TE_B gates
#               meet a poly strap with the TE_B pad, the outer A gates a strap under it with the
#               A pad at its left end; the enable inverter's NMOS below both, its gate pad on the
#               TE_B pin column. Pins: A and TE_B in the channel (Metal2 tracks 1 and 2), Y over
#               the Y strip's neighbour column in the PMOS row (tracks 3 and 4).
#   upper half: the two NMOS stacks mirrored about a shared Y strip in the NMOS row,
#               VSS | A | (na) | te | Y | te | (nb) | A | VSS; channel: the te strap and pad,
#               the A strap with its pad over it; the enable inverter's PMOS in the PMOS row
#               (raised as the lower row), its TE_B pad under it, its te strip on the te column.
# Four Metal2 jumpers cross the VDD rail, one per pin-grid column: A, Y, TE_B, te.
module Romux
  class TInvN
    def halves?
      !@dv['MPA2'].nil? && @dv['MPA2'][:ng] > 0
    end

    def devices_halves
      d = @dv
      %w[MPA MPT MNT MNA].each do |m|
        raise "#{@name}: #{m}2 differs from #{m}" unless d[m][:w] == d["#{m}2"][:w] && d[m][:ng] == 1 && d["#{m}2"][:ng] == 1
      end
      @hp = [[['A', d['MPA'][:l]], ['TE_B', d['MPT'][:l]], ['TE_B', d['MPT2'][:l]], ['A', d['MPA2'][:l]]],
             ['VDD', nil, out, nil, 'VDD']]
      @hn = [[['A', d['MNA'][:l]], ['te', d['MNT'][:l]], ['te', d['MNT2'][:l]], ['A', d['MNA2'][:l]]],
             ['VSS', nil, out, nil, 'VSS']]
    end

    # contact region (half-local) of a strip in the Activ rows y0..y1 whose Metal1 stays within
    # [lo, hi] (the contacts are centred in the region, so their Metal1 keeps inside it)
    def fit_span(y0, y1, lo, hi)
      r = [[y0, lo + R['M1_c1'] - R['Cnt_c']].max, [y1, hi - R['M1_c1'] + R['Cnt_c']].min]
      # contacts on the grid: the region shrinks until the centred contacts start on it
      r[1] -= R['grid'] until on_grid?((r[0] + r[1] - cont_span(*r)) / 2)
      raise "#{@name}: no contact fits in #{lo}..#{hi}" if r[1] - r[0] < R['Cnt_a'] + 2 * R['Cnt_c'] - 1e-9
      r
    end

    # height of the contact column #contacts draws in y0..y1
    def cont_span(y0, y1)
      pitch = R['Cnt_a'] + R['Cnt_b']
      n = ((y1 - y0 - 2 * R['Cnt_c'] + R['Cnt_b']) / pitch + 1e-9).floor
      n * R['Cnt_a'] + (n - 1) * R['Cnt_b']
    end

    def placement_halves
      d = @dv
      self.width = 5 * SITE_W
      ph = D['pad'] / 2
      c = R['Cnt_a'] / 2
      pm = c + R['M1_c1']
      pg = T['pins']['x_grid']
      wn = d['MNA'][:w]
      wp = d['MPA'][:w]
      wi = Cell.island_w(*@hp)
      raise "#{@name}: rows differ" unless (wi - Cell.island_w(*@hn)).abs < 1e-9
      x0 = Romux.snap((width - wi) / 2, R['grid'])
      raise "#{@name}: row does not fit" if x0 < edge_x - 1e-9
      # PMOS rows raised as far as the pSD band lets their gates keep pSD.i inside it
      @ptop = MID - T['taps']['height'] / 2 - T['taps']['psd_enclosure'] - R['pSD_i']
      @pbot = @ptop - wp
      # gate columns from a dry island (same x in both rows)
      gx = []
      x = x0
      @hp[1].each_with_index do |net, i|
        first = i.zero?
        last = i == @hp[1].size - 1
        x += net ? (first ? R['Cnt_c'] : R['Cnt_f']) + R['Cnt_a'] + (last ? R['Cnt_c'] : R['Cnt_f']) : R['Gat_b']
        next if last
        gx << [x, x + @hp[0][i][1]]
        x += @hp[0][i][1]
      end
      @gx = gx
      ys = (gx[1][1] + gx[2][0]) / 2                 # the shared Y strip
      # columns: A pin left of the first gate, Y pin beside the Y strip, TE_B and te to the right
      @xa = grid_at_or_above(gx[0][0] - ph)
      raise "#{@name}: A pad misses its gate" if @xa + ph < gx[0][0] + 1e-9 || @xa - ph > gx[0][1]
      @xy = ((ys / pg).floor) * pg
      @xt = @xy + pg
      @xe = @xt + pg
      # pad x beside the last A gate (the TE_B pad lower, the te pad upper)
      @xtp = Romux.snap(gx[3][0] - R['Gat_b'] - ph, R['grid'])
      raise "#{@name}: TE_B pad off the TE_B pin" if (@xtp - @xt).abs > D['strip_w'] - 1e-9
      raise "#{@name}: te pad too near the Y column" if @xtp - @xy < D['strip_w'] + R['M1_b'] - 1e-9
      # ---- lower channel (y = cell y): TE_B strap and pad, A strap, inverter NMOS pad
      lt = @hp[0][1][1]
      la = @hp[0][0][1]
      @tbs = [@pbot - R['Gat_d'] - lt, @pbot - R['Gat_d']]
      @ytp = @pbot - R['Gat_d'] - ph
      raise "#{@name}: TE_B pad Cont too near the PMOS" if @ytp + c > @pbot - R['Cnt_e'] + 1e-9
      @as = [@ytp - ph - R['Gat_b'] - la, @ytp - ph - R['Gat_b']]
      # pins: A and TE_B on lower tracks 0 and 1, Y on tracks 2 and 3
      @pin_lo = [via_reach(track(:lower, 0), false), via_reach(track(:lower, 1), true)]
      @pin_y = [via_reach(track(:lower, 2), false), via_reach(track(:lower, 3), true)]
      vdd_top = MID - T['rails']['width'] / 2 - R['M1_e']           # non-VDD Metal1 top
      lo = @pin_lo[1] + R['M1_b']                                    # strips beside a channel pin
      sA = fit_span(@pbot, @ptop, lo, @ptop)
      sY = fit_span(@pbot, @ptop, lo, vdd_top)
      @sYm = strip_m1(*sY)
      @lP = island(:p, :lower, x0, wp, @hp[0], @hp[1], name: 'LP', ybase: @ptop, spans: { 0 => sA, 2 => sY })
      # inverter NMOS: its gate on the TE_B pin column, [VSS | TE_B | te]
      we = d['MNE'][:w]
      xe0 = @xt - d['MNE'][:l] / 2 - (R['Cnt_c'] + R['Cnt_a'] + R['Cnt_f'])
      @lE = island(:n, :lower, xe0, we, [['TE_B', d['MNE'][:l]]], ['VSS', 'te'], name: 'LE')
      # its gate pad left of its Activ (Cnt.e), at the height of the TE_B wire that clears the
      # strips' Metal1 by M1.b; the stub to the gate keeps Gat.d above the Activ
      @xep = Romux.snap(@lE.x0 - R['Cnt_e'] - c, R['grid'])
      @yep = Romux.snap(strip_m1(@lE.y0, @lE.y1)[1] + R['M1_b'] + D['strip_w'] / 2, R['grid'])
      raise "#{@name}: inverter pad meets the A strap" if @yep + ph > @as[0] - R['Gat_b'] + 1e-9
      raise "#{@name}: inverter pad meets the A pin" if @xep - D['strip_w'] / 2 < @xa + D['strip_w'] / 2 + R['M1_b'] - 1e-9 && @yep + pm > @as[0] - 1e-9
      # ---- upper channel (half-local): te strap and pad, A strap and pad
      ntop = D['n_y0'] + wn
      ltu = @hn[0][1][1]
      @tes = [ntop + R['Gat_d'], ntop + R['Gat_d'] + ltu]
      @yte = ntop + R['Gat_d'] + ph
      raise "#{@name}: te pad Cont too near the NMOS" if @yte - c < ntop + R['Cnt_e'] - 1e-9
      @asu = [@yte + ph + R['Gat_b'], @yte + ph + R['Gat_b'] + @hn[0][0][1]]
      @yap = (@asu[0] + @asu[1]) / 2
      @yip = @asu[1] + R['Gat_b'] + ph                 # inverter PMOS pad
      sYn = fit_span(D['n_y0'], ntop, D['n_y0'], @yte - c - R['M1_c1'] - R['M1_b'])
      @sYn = strip_m1(*sYn)
      @uN = island(:n, :upper, x0, wn, @hn[0], @hn[1], name: 'UN', spans: { 2 => sYn })
      # inverter PMOS: [VDD | TE_B | te], te strip on the te column, raised as the lower row
      wpe = d['MPE'][:w]
      raise "#{@name}: inverter PMOS meets its pad" if @ptop - wpe < @yip + c + R['Cnt_e'] - 1e-9
      xp0 = @xe - (R['Cnt_c'] + R['Cnt_a'] + 2 * R['Cnt_f'] + d['MPE'][:l] + R['Cnt_a'] / 2)
      @uE = island(:p, :upper, xp0, wpe, [['TE_B', d['MPE'][:l]]], ['VDD', 'te'], name: 'UE', ybase: @ptop)
      raise "#{@name}: te strip off the te column" if (sx(@uE, 'te') - @xe).abs > 1e-6
      raise "#{@name}: inverter PMOS past the edge" if @uE.x1 > width - edge_x + 1e-9
      raise "#{@name}: inverter gate meets the TE_B pad column" if @uE.gates[0][1] < @xt + ph - 1e-9
    end

    def routing_halves
      sw = D['strip_w']
      ph = D['pad'] / 2
      c = R['Cnt_a'] / 2
      pm = c + R['M1_c1']
      gx = @gx
      lo, = m2_band
      vmin = Romux.snap(lo + R['V1_a'] / 2 + R['M2_c1'], R['grid'])   # lowest lower-half Via1 y
      uy = ->(h) { yy(:upper, h) }
      # ================= lower (cell y)
      @lP.strips.each { |net, x| m1v(x, MID, (@lP.y0 + @lP.y1) / 2) if net == 'VDD' }
      # TE_B strap under the PMOS row between the inner gates, its pad at @xtp
      box('GatPoly', gx[1][0], @tbs[0], gx[2][1], @tbs[1])
      [1, 2].each { |i| box('GatPoly', gx[i][0], @tbs[0], gx[i][1], @lP.y0 - R['Gat_c']) }
      box('GatPoly', @xtp - ph, @ytp - ph, [@xtp + ph, gx[2][1]].max, @ytp + ph)
      poly_cont(@xtp, @ytp, 'TE_B')
      # A strap under it between the outer gates, its pad at the A pin column
      box('GatPoly', gx[0][0], @as[0], gx[3][1], @as[1])
      [0, 3].each { |i| box('GatPoly', gx[i][0], @as[0], gx[i][1], @lP.y0 - R['Gat_c']) }
      # (raised over the strap to keep Gat.b from the inverter's pad)
      yac = [(@as[0] + @as[1]) / 2, @yep + 2 * ph + R['Gat_b']].max
      raise "#{@name}: A pad Cont too near the PMOS" if yac + c > @pbot - R['Cnt_e'] + 1e-9
      box('GatPoly', @xa - ph, yac - ph, [@xa + ph, gx[0][0]].max, yac + ph)
      poly_cont(@xa, yac, data)
      # A pin (tracks 0, 1) from the pad up
      pa0 = [@pin_lo[0], yac - pm].min
      m1v(@xa, pa0, @pin_lo[1])
      pin(data, @xa, pa0, @pin_lo[1])
      # TE_B: pad bar to the pin column; the column down to the inverter's pad
      m1h(@ytp, [@xtp, @xt].min - sw / 2, [@xtp, @xt].max + sw / 2) if (@xtp - @xt).abs > 1e-9
      # the inverter NMOS's gate: a stub Gat.d over its Activ to the pad at its left
      ge = @lE.gates[0]
      box('GatPoly', @xep - ph, @yep - ph, @xep + ph, @yep + ph)
      box('GatPoly', @xep, [@yep - ph, @lE.y1 + R['Gat_d']].max, ge[2], @yep + ph)
      box('GatPoly', ge[1], @lE.y1, ge[2], @yep + ph)
      poly_cont(@xep, @yep, 'TE_B')
      m1h(@yep, @xep - sw / 2, @xt + sw / 2)
      m1v(@xt, @yep - sw / 2, @pin_lo[1])
      pin('TE_B', @xt, [@pin_lo[0], @ytp - pm].min, @pin_lo[1])
      to_rail(@lE, 'VSS')
      # te: the inverter drain to the te column (wire:te), up to its Via1
      xd = sx(@lE, 'te')
      ym = (@lE.y0 + @lE.y1) / 2
      et = strip_m1(@lE.y0, @lE.y1)[1]
      box('Metal1', xd, ym - sw / 2, @xe + sw / 2, et, tag: 'wire:te')   # no notch beside the strip
      m1v(@xe, et, vmin)
      # Y: the strip bridged to the Y pin column
      yb0, yb1 = @sYm
      ys = sx(@lP, out)
      box('Metal1', @xy - sw / 2, yb0, ys + sw / 2, yb1)
      y0 = [@pin_y[0], yb0].min
      y1 = [@pin_y[1], yb1].max
      m1v(@xy, y0, y1)
      pin(out, @xy, y0, y1)
      # ================= upper (half-local)
      @uN.strips.each { |net, x| m1v(x, uy[0.0], uy[(@uN.y0 + @uN.y1) / 2]) if net == 'VSS' }
      to_rail(@uE, 'VDD')
      # te strap over the NMOS row between the inner gates, its pad at @xtp
      hbox('GatPoly', :upper, gx[1][0], @tes[0], gx[2][1], @tes[1])
      [1, 2].each { |i| hbox('GatPoly', :upper, gx[i][0], @uN.y1 + R['Gat_c'], gx[i][1], @tes[1]) }
      hbox('GatPoly', :upper, @xtp - ph, @yte - ph, [@xtp + ph, gx[2][1]].max, @yte + ph)
      poly_cont(@xtp, uy[@yte], 'te')
      # A strap over it between the outer gates, its pad at the A column
      hbox('GatPoly', :upper, gx[0][0], @asu[0], gx[3][1], @asu[1])
      [0, 3].each { |i| hbox('GatPoly', :upper, gx[i][0], @uN.y1 + R['Gat_c'], gx[i][1], @asu[1]) }
      hbox('GatPoly', :upper, @xa - ph, @yap - ph, [@xa + ph, gx[0][0]].max, @yap + ph)
      poly_cont(@xa, uy[@yap], data)
      m1v(@xa, uy[@yap + min_m1_len], uy[@yap])       # M1.d: the pad grows toward the PMOS row
      # te: pad wire to the te column, up to the inverter PMOS's te strip
      m1h(uy[@yte], @xtp, @xe + sw / 2)
      m1v(@xe, uy[@yte - sw / 2], uy[(@uE.y0 + @uE.y1) / 2])
      # inverter PMOS pad on the TE_B column, its Metal1 grown to M1.d toward the A strap
      gate_pad(@uE, 0, @xt, 'TE_B', yc: @yip)
      m1v(@xt, uy[@yip - min_m1_len], uy[@yip])
      # Y: the strip bridged to the Y column in the NMOS row, the column up to its Via1
      yn0, yn1 = @sYn
      ysu = sx(@uN, out)
      hbox('Metal1', :upper, @xy - sw / 2, yn0, ysu + sw / 2, yn1)
      hyv = [vmin, yn1].max
      m1v(@xy, uy[(yn0 + yn1) / 2], uy[hyv])
      # ================= jumpers
      yv = (@pin_lo[0] + @pin_lo[1]) / 2
      yv = Romux.snap([yv, vmin].max, R['grid'])
      jumper(@xa, yv, uy[@yap], tag: "m2:#{data}")
      jumper(@xt, yv, uy[@yip], tag: 'm2:TE_B')
      jumper(@xe, vmin, uy[(@uE.y0 + @uE.y1) / 2], tag: 'm2:te')
      jumper(@xy, track(:lower, 3), uy[hyv], tag: "m2:#{out}")
    end
  end
end
