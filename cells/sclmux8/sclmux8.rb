# romux_sclmux8: STSCL X = A[S2S1S0], sclmux4's tree twice over one S2 pair on sclmux4's stacked
# tail, laid with SCLMux4's pieces (data pairs, pins, X_P groups, c drops, tail and X_N load)
# around a middle column: the tail under the X_N load above the S2 pair, the A0..A3 tree on the
# left, the A4..A7 tree on the right (its islands in mirror order).
# Upper half: [D0 D1 D2 D3] [pad VBN2 | TAIL | pad VBN1] X_N pin [D7 D6 D5 D4]; the X_N load
#   (tie:MLN) above the tail.
# Lower half: [S0A: c0 S0_N e0 S0_P (long) c1] [S1A: e0 S1_N f0 S1_P e1] [S0B] [S2: f0 S2_N t
#   S2_P f1] [S0D: c7 S0_P e3 S0_N c6] [S1B: e3 S1_P f1 S1_N e2] [S0C: c5 S0_P e2 S0_N c4] X_P pin;
#   the X_P load (tie:MLP) over S0A's long diffusion, at the left edge's keep-out.
# S1B's gates take S1_N / S1_P from S1A's pads over two nested GatPoly bars above the lower pad
#   row (S1_P inner and lower, S1_N outer and higher: S1B's gates are in mirror order), so the
#   S1 nets need no Metal2 track across the middle.
# Lower tracks: t0 S0_N, t1 S0_P (full width), t2 e0 e1 t e3 e2, t3 c0..c7 and the jogs of f0, f1
#   onto t4 (Metal2 only); the c drops sit where their t3 wire crosses no jog and no select pin's
#   landing. Upper tracks as in romux_sclmux4 (u0 X_P groups and t, u1/u2 pins, u3 X_N, u4 X_P).
# omit=tail:MT2 (or tail:MT1) bypasses that tail device.
require_relative '../../layout/lib/romux_layout'
require_relative '../sclmux4/sclmux4'

module Romux
  class SCLMux8 < SCLMux4
    FAMILY = 'sclmux8'

    def devices
      l = ->(m) { @dv[m][:l] }
      @dv.each_key { |m| single_finger!(m, m) }
      # data pairs: alternating orientation so each group's two X_P strips face each other
      dp = lambda do |i, flip|
        pn = [["A#{i}_P", l["MD#{i}P"]], ["A#{i}_N", l["MD#{i}N"]]]
        flip ? [pn.reverse, ['X_P', "c#{i}", 'X_N']] : [pn, ['X_N', "c#{i}", 'X_P']]
      end
      @dp = [dp.call(0, false), dp.call(1, true), dp.call(2, false), dp.call(3, true),
             dp.call(4, true), dp.call(5, false), dp.call(6, true), dp.call(7, false)]
      @order = [0, 1, 2, 3, 7, 6, 5, 4]     # data pairs left to right
      sel = ->(n, p, dn, dm, dp2) { [[[n[0], l[n[1]]], [p[0], l[p[1]]]], [dn, dm, dp2]] }
      @s0a = sel.call(%w[S0_N MS0AN], %w[S0_P MS0AP], 'c0', 'e0', 'c1')
      @s1a = sel.call(%w[S1_N MS1AN], %w[S1_P MS1AP], 'e0', 'f0', 'e1')
      @s0b = sel.call(%w[S0_N MS0BN], %w[S0_P MS0BP], 'c2', 'e1', 'c3')
      @s2 = sel.call(%w[S2_N MS2N], %w[S2_P MS2P], 'f0', 't', 'f1')
      # the right tree in mirror order (S1B's S1_P gate before its S1_N gate: nested bars)
      @s0d = [[['S0_P', l['MS0DP']], ['S0_N', l['MS0DN']]], %w[c7 e3 c6]]
      @s1b = [[['S1_P', l['MS1BP']], ['S1_N', l['MS1BN']]], %w[e3 f1 e2]]
      @s0c = [[['S0_P', l['MS0CP']], ['S0_N', l['MS0CN']]], %w[c5 e2 c4]]
      @tl = [[['VBN2', l['MT2']], ['VBN1', l['MT1']]], ['t', nil, 'VSS']]
    end

    # Metal1 clearance between two parallel strips / pads (centre to centre)
    def m1_clear
      D['strip_w'] + R['M1_b']
    end

    # a Via1 landing on a pad column keeps M2.b from a landing on a strip at this distance
    def vclear
      R['V1_a'] + 2 * R['M2_c1'] + R['M2_b']
    end

    # contact offset of a strip from its gate (a dog-bone strip steps back to Gat.d + Cnt.c)
    def sel_off(dev)
      @dv[dev][:w] < R['Cnt_a'] + 2 * R['Cnt_c'] - 1e-9 ? R['Gat_d'] + R['Cnt_c'] : R['Cnt_f']
    end

    # a minimum-length select island whose first strip sits at x and whose strips are pitch
    # apart (long diffusions beside both gates: pads inside); last_pitch: the last strip that
    # far from the middle one instead (a long diffusion after the second gate)
    def sel_island(x, spec, devs, name, pitch: SEL_PITCH, last_pitch: nil)
      e = devs.map do |dv|
        Romux.snap((pitch - 2 * sel_off(dv) - R['Cnt_a'] - @dv[dv][:l]) / 2, R['grid'])
      end
      ext = [[e[0], e[0]], [e[1], e[1]]]
      if last_pitch
        ext[1][1] = Romux.snap(last_pitch - 2 * sel_off(devs[1]) - R['Cnt_a'] - @dv[devs[1]][:l] - e[1], R['grid'])
      end
      w = devs.map { |dv| @dv[dv][:w] }.max
      island(:n, :lower, x - R['Cnt_c'] - R['Cnt_a'] / 2, w, *spec, name: name, sd_ext: ext)
    end

    # strip pitch of the select islands: a pad column vclear right of a strip keeps 0.94 um
    # to the next strip (three sites between pad columns)
    SEL_PITCH = 3 * SITE_W

    # first strip position of an island after island isl (Act.b and Metal1 clearance)
    def strip_after(isl)
      last = isl.strips.last[1]
      [isl.x1 + R['Act_b'] + R['Cnt_c'] + R['Cnt_a'] / 2, last + m1_clear].max
    end

    # a data pair's c strip (its middle strip), relative to its left pad column
    def c_off
      island_after(0) + R['Cnt_c'] + R['Cnt_a'] + 2 * R['Cnt_f'] + R['Cnt_a'] / 2 + @dv['MD0P'][:l]
    end

    def placement
      d = @dv
      nw = T['nwell']
      sw = D['strip_w'] / 2
      land = R['V1_a'] / 2 + R['M2_c1']          # a Via1's Metal2 landing, half length
      free = land + R['M2_b'] + land            # two landings on one track, centre to centre
      # ---- lower half, left to right ----
      # S0A: its S0_N pad at the first pad column, S0_P's pad vclear after e0; the X_P load
      # over the long diffusion after S0_P, its first Metal1 M1.b clear of the S0_P pin
      pn = D['edge_margin'] * 2
      c0 = pn - vclear
      e0 = c0 + SEL_PITCH
      p0p = e0 + vclear
      pw, ph = thin_load_size(d['MLP'][:w], d['MLP'][:l])
      @wp = Romux.snap([nw['load_keepout'], p0p + sw + R['M1_b'] - thin_m1_left(true)].max, R['grid'])
      # c1 strip: M1.b clear of the load's VDD strip (its last Metal1)
      vdd_m1 = @wp + pw - R['NW_c'] - R['Cnt_c'] - R['Cnt_a'] / 2 + sw
      c1 = Romux.snap(vdd_m1 + R['M1_b'] + sw, R['grid'])
      @ns0a = sel_island(c0, @s0a, %w[MS0AN MS0AP], 'S0A', last_pitch: c1 - e0)
      @pads0 = [pn, p0p]
      @wyl = [nw['load_y0'], D['n_y0'] + [d['MS0AP'][:w], d['MS0AN'][:w]].max + R['NW_d']].max
      # S1A: pins on both pads, each vclear right of its strip
      ps = Romux.snap(strip_after(@ns0a) + vclear)
      @ns1a = sel_island(ps - vclear, @s1a, %w[MS1AN MS1AP], 'S1A')
      @pads1 = [ps, ps + SEL_PITCH]
      @ns0b = sel_island(strip_after(@ns1a), @s0b, %w[MS0BN MS0BP], 'S0B')
      ps = Romux.snap(strip_after(@ns0b) + vclear)
      @ns2 = sel_island(ps - vclear, @s2, %w[MS2N MS2P], 'S2')
      @pads2 = [ps, ps + SEL_PITCH]
      # ---- upper half, left tree: each c drop where its t3 wire meets no other t3 via and no
      # select pin's t3 landing ----
      lj = ->(x) { x - free }              # last drop left of a t3 via at x
      rj = ->(x) { x + free }              # first drop right of it
      co = c_off
      pad_r = lj.call(load_drain_x) + land - (R['M2_d'] / R['M2_a'] / 2)   # the drain's M2.d pad
      windows = [
        [nil, [lj.call(@pads0[1]), pad_r].min],                                   # c0 -> S0A's c0
        [[rj.call(load_drain_x) - land + R['M2_d'] / R['M2_a'] / 2, rj.call(@pads0[1])].max,
         lj.call(@pads1[0])],                                                     # c1 -> S0A's c1
        [rj.call(@pads1[1]), lj.call(sx(@ns0b, 'c3'))],                           # c2 -> S0B's c2
        [nil, lj.call(sx(@ns2, 'f0'))]                                            # c3 -> S0B's c3
      ]
      @g = []
      @nd = {}
      g = D['edge_margin']
      [0, 1, 2, 3].each_with_index do |i, k|
        lo, hi = windows[k]
        g = [g, Romux.snap(lo - co)].max if lo
        raise "#{@name}: no column for D#{i}'s c drop (#{(g + co).round(3)} > #{hi.round(3)})" if hi && g + co > hi + 1e-9
        isl, a, b = dpair(i, g)
        @nd[i] = isl
        @g[i] = [a, b]
        g = b + SITE_W
      end
      # tail and X_N load over the S2 pair: the tail's t strip over S2's middle strip
      lw, = thin_load_size(d['MLN'][:w], d['MLN'][:l])
      tw = [d['MT2'][:w], d['MT1'][:w]].max
      @wyu = [nw['load_y0'], xn_load_y[1]].max                   # over the tail
      gr = @g[3][1]
      @gt = gr + SITE_W
      # the t drop (Metal3 at S2's middle strip) keeps M3 pitch from the VBN2 strap at @gt
      gap = (sx(@ns2, 't') - @gt).abs
      raise "#{@name}: t drop #{gap.round(3)} um from the VBN2 strap" if gap < R['M3_a'] + R['M3_b'] - 1e-9
      @wn = Romux.snap([nw['load_keepout'], gr + sw + R['M1_b'] - thin_m1_left(true)].max, R['grid'])
      @nt = island(:n, :upper, island_after(@gt), tw, *@tl, ws: [d['MT2'][:w], d['MT1'][:w]], name: 'TAIL',
                   gate_tags: ['tail:MT2', 'tail:MT1'])
      @gtr = pad_col_after(@nt.x1)
      vdd_right = @wn + lw - R['NW_c'] - R['Cnt_c'] - R['Cnt_a'] / 2
      g = [@gtr + 2 * SITE_W, Romux.snap(vdd_right + 2 * sw + R['M1_b'])].max   # X_N pin between
      # ---- upper half, right tree (D7 D6 D5 D4) ----
      [7, 6, 5, 4].each do |i|
        isl, a, b = dpair(i, g)
        @nd[i] = isl
        @g[i] = [a, b]
        g = b + SITE_W
      end
      drop = ->(i) { @g[i][0] + co }
      raise "#{@name}: D7's c drop over f1's jog" if drop.call(7) < rj.call(sx(@ns2, 'f1')) - 1e-9
      # ---- lower half, right tree, each island placed by the drops above it ----
      # S0D: its c7 wire clear of f1's jog at S2's right strip, its c6 strip right of D7's drop
      x = [strip_after(@ns2), rj.call(sx(@ns2, 'f1')), rj.call(drop.call(7)) - 2 * SEL_PITCH].max
      @ns0d = sel_island(x, @s0d, %w[MS0DP MS0DN], 'S0D')
      # S1B: its middle strip (f1's jog) right of the c6 wire, which ends at D6's drop
      x = [strip_after(@ns0d), rj.call(drop.call(6)) - SEL_PITCH].max
      @ns1b = sel_island(x, @s1b, %w[MS1BP MS1BN], 'S1B')
      raise "#{@name}: D5's c drop left of S1B's middle strip" if drop.call(5) < rj.call(sx(@ns1b, 'f1')) - 1e-9
      @ns0c = sel_island(strip_after(@ns1b), @s0c, %w[MS0CP MS0CN], 'S0C')
      # X_P pin after S0C, clear of the c4 wire on t3
      @xpp = Romux.snap([strip_after(@ns0c), rj.call([sx(@ns0c, 'c4'), drop.call(4)].max)].max)
      self.width = [@g[4][1] + SITE_W, @xpp + SITE_W, @ns0c.x1 + island_after(0)].max
      @ln = thin_load(:upper, @wn, @wyu, d['MLN'][:w], d['MLN'][:l], 'X_N', 'MLN', drain_left: true)
      @lp = thin_load(:lower, @wp, @wyl, d['MLP'][:w], d['MLP'][:l], 'X_P', 'MLP', drain_left: true)
    end

    # the X_P load's drain strip x (drawn later; thin_load's geometry, drain on the left)
    def load_drain_x
      tw, = thin_tap
      @wp + R['NW_e'] + tw + thin_gap + R['Cnt_c'] + R['Cnt_a'] / 2
    end

    def routing
      u = ->(i) { track(:upper, i) }
      t = ->(i) { track(:lower, i) }
      e1 = R['V1_a'] / 2 + R['V1_c1']
      y3, y4 = xn_xp_tracks
      to_rail(@nt, 'VSS')
      data_pins(@order.map { |i| [@nd[i], @g[i]] })
      # select pins: S0A (S0_N on t0, S0_P on t1), S1A, S2; each spans its tracks and a free one
      [[@ns0a, 0, @pads0[0], 'S0_N', t[0], t[2]], [@ns0a, 1, @pads0[1], 'S0_P', t[1], t[3]],
       [@ns1a, 0, @pads1[0], 'S1_N', nil, t[3]], [@ns1a, 1, @pads1[1], 'S1_P', nil, t[3]],
       [@ns2, 0, @pads2[0], 'S2_N', nil, t[3]], [@ns2, 1, @pads2[1], 'S2_P', nil, t[3]]].each do |isl, gi, x, net, w, top|
        py = gate_pad(isl, gi, x, net)
        m1v(x, py[0], top + e1); pin(net, x, py[0], top + e1)
        via(x, w) if w
      end
      # S0 pads of S0B, S0D, S0C onto the S0A pins' wires (t0 / t1)
      wire = { 'S0_N' => t[0], 'S0_P' => t[1] }
      reach = { 'S0_N' => @pads0[0], 'S0_P' => @pads0[1] }
      [@ns0b, @ns0d, @ns0c].each do |isl|
        [0, 1].each do |gi|
          net = isl.gates[gi][0]
          x = gate_col(isl, gi)
          py = gate_pad(isl, gi, x, net)
          m1v(x, py[0], wire[net]); via(x, wire[net])
          reach[net] = [reach[net], x].max
        end
      end
      wire.each { |net, y| m2h(y, (net == 'S0_N' ? @pads0[0] : @pads0[1]), reach[net], tag: "m2:#{net}") }
      # S1: nested GatPoly bars from S1A's pads to S1B's gates (S1_P inner and lower)
      s1_bars
      @m3 = []
      # X_N: one y3 wire over the eight pairs and the X_N load's drain; pin right of the tail
      xn = @order.map { |i| strip_via(@nd[i], 'X_N', y3) }
      xdn = @ln[:drain_x]; m1v(xdn, y3, mid(@ln[:isl])); via(xdn, y3)
      xnp = Romux.snap(@gtr + SITE_W)
      raise "#{@name}: no room for the X_N pin" if xnp > @g[7][0] - SITE_W + 1e-9
      m2h(y3, [xn.min, xdn].min, [xn.max, xdn].max, tag: 'm2:X_N')
      via(xnp, y3); m1v(xnp, y3 - e1, u[1] + e1); pin('X_N', xnp, y3 - e1, u[1] + e1)
      # X_P: each group joined on Metal3 along u0, down on Metal3 to the y4 wire (SCLMux4)
      xg = xp_groups([[0, 1], [2, 3], [7, 6], [5, 4]].map { |a, b| [@nd[a], @nd[b]] }, y4)
      # the X_P load's drain: Via1 on t3 and Metal3 up to the y4 wire
      xdp = @lp[:drain_x]; m1v(xdp, t[3], mid(@lp[:isl])); via(xdp, t[3])
      m2pad(xdp, t[3], :h); m3v(xdp, t[3], y4, tag: 'm3:X_P'); @m3 << xdp
      # pin at the right end: Via1 on t3, Metal2 up to the y4 wire
      m2v_between(@xpp, t[3], y4 + R['M2_a'] / 2); via(@xpp, t[3], dir: :v)
      m1v(@xpp, t[2] - e1, t[3] + e1); pin('X_P', @xpp, t[2] - e1, t[3] + e1)
      m2h(y4, [xg.min, xdp].min, @xpp, tag: 'm2:X_P')
      # c0..c7: each data pair's middle strip down on Metal3 to its S0 pair's strip (SCLMux4)
      c_drops([[0, @ns0a], [1, @ns0a], [2, @ns0b], [3, @ns0b], [7, @ns0d], [6, @ns0d], [5, @ns0c],
               [4, @ns0c]].map { |i, s0| [@nd[i], s0, "c#{i}"] })
      # e nets on t2, between a select pair's outer strip and its S0 pair's middle strip
      [[@ns0a, @ns1a, 'e0'], [@ns1a, @ns0b, 'e1'], [@ns0d, @ns1b, 'e3'], [@ns1b, @ns0c, 'e2']].each do |a, b, net|
        xa = strip_via(a, net, t[2]); xb = strip_via(b, net, t[2])
        m2h(t[2], xa, xb, tag: "m2:#{net}")
      end
      # f0, f1 on t4 (Metal2 only): Via1 on t3 at both strips, Metal2 up to t4
      [[@ns1a, @ns2, 'f0'], [@ns2, @ns1b, 'f1']].each do |a, b, net|
        xs = [strip_via(a, net, t[3]), strip_via(b, net, t[3])]
        xs.each { |x| m2v_between(x, t[3], t[4]) }
        m2h(t[4], *xs, tag: "m2:#{net}")
      end
      # t: the tail's t strip (u0) along u0 to S2's middle strip's column, down on Metal3 to t2
      xt = strip_via(@nt, 't', u[0])
      xs2 = strip_via(@ns2, 't', t[2])
      m2h(u[0], xt, xs2, tag: 'm2:t') if (xt - xs2).abs > 1e-9
      m2pad(xs2, u[0], :down)
      m2pad(xs2, t[2], :up)          # M2.d at the stacked vias, between the S2 pins' landings
      m3v(xs2, u[0], t[2], tag: 'm3:t'); @m3 << xs2
      # tail gates, as in romux_sclmux2
      tail_gates(u[0])
      # load gates: the X_N load's pad taps a VBP strap (Via1 + Via2 on u2); the X_P load's pad
      # takes the lower VBP track copy by Via1
      xb = m3_slot([@ln[:gate]], @m3 + [@gt, @gtr])
      py = gate_pad(@ln[:isl], 0, xb, 'VBP', yc: @ln[:pad_yc])
      m1v(xb, u[2], py[1]); via(xb, u[2]); m2pad(xb, u[2], :h)
      bias_strap('VBP', xb, [u[2]], land: false)
      a, b = @lp[:gate]
      xbp = Romux.snap(a + pad_clear_x + R['Cnt_c'] - R['Cnt_f'])
      raise "#{@name}: no VBP column in the X_P load" if xbp > b - pad_clear_x
      py = gate_pad(@lp[:isl], 0, xbp, 'VBP')
      y = T['bias_tracks']['VBP'].min
      m1v(xbp, y, py[1]); via(xbp, y)
    end

    # S1B's gates join S1A's pads over two GatPoly bars above the lower pad row: S1_P (inner,
    # lower) from S1A's second pad to S1B's first gate, S1_N (outer, higher) from S1A's first
    # pad to S1B's second gate; each bar clears the pad row and the other bar by Gat.b
    def s1_bars
      p = D['pad'] / 2
      row = pad_y(@ns1a) + p                           # pad row top (half-local)
      [@ns0b, @ns2, @ns0d, @ns1b].each do |isl|
        raise "#{@name}: #{isl.strips.inspect} pads above S1A's" if pad_y(isl) + p > row + 1e-9
      end
      gw = R['Gat_a']
      yp = row + R['Gat_b']
      yn = yp + gw + R['Gat_b']
      _, pa, pb = @ns1b.gates[0]      # S1B's S1_P gate
      _, na, nb = @ns1b.gates[1]      # S1B's S1_N gate
      [[@pads1[1], pa, pb, yp], [@pads1[0], na, nb, yn]].each do |xp, a, b, y|
        box('GatPoly', xp - gw / 2, row - p, xp + gw / 2, y + gw)      # up from S1A's pad
        box('GatPoly', xp - gw / 2, y, b, y + gw)                       # the bar
        box('GatPoly', a, @ns1b.y1, b, y + gw)                          # up from S1B's gate
      end
    end
  end

  CELLS << [SCLMux8, 'romux_sclmux8', []]
end
