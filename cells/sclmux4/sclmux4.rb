# romux_sclmux4: STSCL X = A[S1S0], laid as romux_sclmux2 (thin drain-tied loads in their own
# NWells NW.b1 apart, the tail under the X_N load, nets across the halves on Metal3).
# Upper half: [D0 D1] (pads beside each pair) [pad VBN2 | TAIL | pad VBN1] ... [D2 D3] at the
#   right end, above the S0 pair they feed; the X_N load (tie:MLN) above the tail.
# Lower half: [S0A: c0 S0_N e0 S0_P c1] [S1: e0 S1_N t S1_P e1] [S0B: c2 S0_N e1 S0_P c3], all
#   pads inside the long gates; the X_P load (tie:MLP) above S1's first gate, after its pad.
# X_P: each data-pair group joined on Metal3 along u0 (horizontal Metal2 pads at its two strips
# only, clear of the data pins' u1 landings), down
# on Metal3 to a Metal2-only u4 wire, and the X_P load's drain up to it; X_N: one u3 wire. The u3
# and u4 wires sit lowered so the data pins between the X_N wire and the VBP track keep two
# tracks (u2, u1) where a router's minimum-area (M2.d) Metal2 pad fits. The tail gates are tagged tail:MT2 and tail:MT1.
require_relative '../../layout/lib/romux_layout'

module Romux
  class SCLMux4 < DeviceCell
    FAMILY = 'sclmux4'

    def rails
      scl_rails
    end

    def devices
      l = ->(m) { @dv[m][:l] }
      @dv.each_key { |m| single_finger!(m, m) }
      @dp = [[[['A0_P', l['MD0P']], ['A0_N', l['MD0N']]], ['X_N', 'c0', 'X_P']],
             [[['A1_N', l['MD1N']], ['A1_P', l['MD1P']]], ['X_P', 'c1', 'X_N']],
             [[['A2_P', l['MD2P']], ['A2_N', l['MD2N']]], ['X_N', 'c2', 'X_P']],
             [[['A3_N', l['MD3N']], ['A3_P', l['MD3P']]], ['X_P', 'c3', 'X_N']]]
      @s0a = [[['S0_N', l['MS0AN']], ['S0_P', l['MS0AP']]], ['c0', 'e0', 'c1']]
      @s1 = [[['S1_N', l['MS1N']], ['S1_P', l['MS1P']]], ['e0', 't', 'e1']]
      @s0b = [[['S0_N', l['MS0BN']], ['S0_P', l['MS0BP']]], ['c2', 'e1', 'c3']]
      @tl = [[['VBN2', l['MT2']], ['VBN1', l['MT1']]], ['t', nil, 'VSS']]
    end

    # a data pair with a pad column each side, left pad column at g: [island, left, right]
    def dpair(i, g)
      isl = island(:n, :upper, island_after(g), @dv["MD#{i}P"][:w], *@dp[i], name: "D#{i}")
      [isl, g, pad_col_after(isl.x1)]
    end

    def dpair_w
      Romux.snap(Cell.island_w(*@dp[0]) + island_after(0) + pad_clear_x)
    end

    # the data pins: each pair's two gate pads (left and right pad columns), pins from the pad
    # toward VDD over u1 and u2; pairs: [[island, [left column, right column]], ...]
    def data_pins(pairs)
      e1 = R['V1_a'] / 2 + R['V1_c1']
      ulo = track(:upper, 2) - e1
      pairs.each do |isl, cols|
        cols.each_with_index do |x, gi|
          net = isl.gates[gi][0]
          py = gate_pad(isl, gi, x, net)
          m1v(x, ulo, py[1]); pin(net, x, ulo, py[1])
        end
      end
    end

    # the X_N wire (u3) and the X_P wire under it (u4) lowered until a Via1's Metal2 end (M2.c1)
    # on u2 clears the X_N wire by M2.b: a router pad on a data pin may then reach down to u2
    def xn_xp_tracks
      u = ->(i) { track(:upper, i) }
      low = R['V1_a'] / 2 + R['M2_c1'] + R['M2_b'] - (u[2] - u[3] - R['M2_a'] / 2)
      low = [(low / R['grid'] - 1e-9).ceil * R['grid'], 0].max
      [u[3] - low, u[4] - low]
    end

    # X_P of data-pair groups [[a, b], ...] (a left of b): joined on Metal3 along u0 (a Metal2
    # wire there would box the pairs' _N pins under it; horizontal Metal2 pads at the two strips
    # only), down on Metal3 from a's strip to the X_P wire at y4. Returns a's strips.
    def xp_groups(groups, y4)
      u0 = track(:upper, 0)
      e2 = R['V2_a'] / 2 + R['V2_c1']
      groups.map do |a, b|
        xa = strip_via(a, 'X_P', u0); xb = strip_via(b, 'X_P', u0)
        [xa, xb].each { |x| m2pad(x, u0, :h) }
        via2(xb, u0, tag: 'm3:X_P:u0')
        box('Metal3', xa - e2, u0 - R['M3_a'] / 2, xb + e2, u0 + R['M3_a'] / 2, tag: 'm3:X_P:u0')
        m3v(xa, u0, y4, tag: 'm3:X_P'); @m3 << xa
        xa
      end
    end

    # c nets [[data pair, S0 pair, net], ...]: the data pair's middle strip (u1) down on Metal3
    # to its S0 pair's strip (t3)
    def c_drops(list)
      u1 = track(:upper, 1)
      t3 = track(:lower, 3)
      list.each do |dp, s0, net|
        a = strip_via(dp, net, u1, dir: :v); m2pad(a, u1, :v)
        b = strip_via(s0, net, t3)
        m2h(t3, b, a, tag: "m2:#{net}"); m3v(a, u1, t3, tag: "m3:#{net}"); @m3 << a
      end
    end

    # the X_N load well's bottom (half-local): [beside the tail (NW.d from the data pairs),
    # over the tail (NW.d from it, its gate poly Gat.b from the tail's pad poly)]
    def xn_load_y
      d = @dv
      _, lh = thin_load_size(d['MLN'][:w], d['MLN'][:l])
      tw = [d['MT2'][:w], d['MT1'][:w]].max
      wtop = D['n_y0'] + d['MD0P'][:w] + R['NW_d']
      pad_top = D['n_y0'] + tw + D['pad_clear'] + R['Cnt_a'] / 2 + D['pad'] / 2
      [wtop, [wtop, D['n_y0'] + tw + R['NW_d'], pad_top + R['Gat_b'] + R['Gat_c'] - (lh - d['MLN'][:w]) / 2].max]
    end

    def placement
      d = @dv
      nw = T['nwell']
      sw = D['strip_w'] / 2
      # lower half first (it sets the width): S0A, S1, S0B, pads inside the gates
      # the select gates are minimum length: their diffusions are drawn as long as gates of
      # S0_LEFF would take (pads inside, as the routing expects); S1's first diffusion holds the
      # X_P load between S1's pads, its second the X_P pin
      # upper D0 D1 first: the X_N load after them sets where the X_P load goes
      @g = []
      @nd = []
      2.times { |i| isl, a, b = dpair(i, i.zero? ? D['edge_margin'] : @g.last[1] + SITE_W); @nd << isl; @g << [a, b] }
      gr1 = @g[1][1]
      @wn = Romux.snap([nw['load_keepout'], gr1 + sw + R['M1_b'] - thin_m1_left(true)].max, R['grid'])
      ga = R['NW_e'] + thin_tap[0] + thin_gap + R['Cnt_c'] + R['Cnt_a'] + R['Cnt_f']
      gb = R['NW_c'] + R['Cnt_c'] + R['Cnt_a'] + R['Cnt_f']
      # select gates are minimum length in long diffusions: each pad column keeps a Via1 landing
      # on it M2.b from a landing on either strip (vclear), so the pins keep their tracks
      vclear = R['V1_a'] + 2 * R['M2_c1'] + R['M2_b']
      diff_ext = lambda do |dev, pitch|
        off = d[dev][:w] < R['Cnt_a'] + 2 * R['Cnt_c'] - 1e-9 ? R['Gat_d'] + R['Cnt_c'] : R['Cnt_f']
        Romux.snap(pitch - 2 * off - R['Cnt_a'] - d[dev][:l], R['grid'])
      end
      e0 = diff_ext.call('MS0AP', 2 * vclear + SITE_W) / 2
      @ns0a = island(:n, :lower, island_after(0), d['MS0AP'][:w], *@s0a, name: 'S0A', sd_ext: e0)
      pw, = thin_load_size(d['MLP'][:w], d['MLP'][:l])
      g1 = pad_col_after(@ns0a.x1)
      # S1_N's pad: right of D1's c1 (the c1 wire on t3 ends before it)
      s1n = Romux.snap([g1 + SITE_W + vclear, sx(@nd[1], 'c1') + vclear].max)
      se0 = s1n - vclear                                 # S1's e0 strip
      wp = Romux.snap([nw['load_keepout'], s1n + sw + R['M1_b'] - thin_m1_left(false), @wn + ga - gb].max, R['grid'])
      s1p = Romux.snap(wp + pw + vclear)                 # S1_P's pad after the X_P load (t strip clears it)
      x0 = diff_ext.call('MS1P', s1p - vclear - se0)     # all after gate 0: its pad beside it
      x1 = diff_ext.call('MS1P', 2 * vclear + SITE_W)    # the X_P pin between S1_P's pad and e1
      first = se0 - R['Cnt_c'] - R['Cnt_a'] / 2
      @ns1 = island(:n, :lower, first, d['MS1P'][:w], *@s1, name: 'S1', sd_ext: [[0.0, x0], [0.0, x1]])
      @ns0b = island(:n, :lower, island_after(pad_col_after(@ns1.x1)), d['MS0BP'][:w], *@s0b, name: 'S0B', sd_ext: e0)
      @pins_lo = [[@ns0a, 0, 'S0_N'], [@ns0a, 1, 'S0_P'], [@ns1, 0, 'S1_N'], [@ns1, 1, 'S1_P'],
                  [@ns0b, 0, 'S0_N'], [@ns0b, 1, 'S0_P']].map { |isl, gi, net| [isl, gi, gate_col(isl, gi), net] }
      pw, ph = thin_load_size(d['MLP'][:w], d['MLP'][:l])
      s1p = @pins_lo[2][2]
      @wp = Romux.snap([nw['load_keepout'], s1p + sw + R['M1_b'] - thin_m1_left(false)].max, R['grid'])
      @wp_min = @wp
      raise "#{@name}: the X_P load does not fit over S1's first gate" if @wp + pw > @pins_lo[3][2] - sw - R['M1_b']
      @wyl = [nw['load_y0'], D['n_y0'] + [d['MS0AP'][:w], d['MS1P'][:w], d['MS0BP'][:w]].max + R['NW_d']].max
      # upper half: D0 D1, the tail under the X_N load, D2 D3 at the right end
      lw, lh = thin_load_size(d['MLN'][:w], d['MLN'][:l])
      tw = [d['MT2'][:w], d['MT1'][:w]].max
      wtop, wt = xn_load_y
      under = H - [nw['load_y0'], wt].max - lh - (@wyl + ph) >= R['NW_b1'] - 1e-9
      @wyu = [nw['load_y0'], under ? wt : wtop].max
      @gt = under ? gr1 + SITE_W : pad_col_after(@wn + lw + R['NW_d'])
      @nt = island(:n, :upper, island_after(@gt), tw, *@tl, ws: [d['MT2'][:w], d['MT1'][:w]], name: 'TAIL', gate_tags: ['tail:MT2', 'tail:MT1'])
      @gtr = pad_col_after(@nt.x1)
      vdd_right = @wn + lw - R['NW_c'] - R['Cnt_c'] - R['Cnt_a'] / 2
      gl2 = [@gtr + 2 * SITE_W, Romux.snap(vdd_right + 2 * sw + R['M1_b'])].max   # X_N pin between
      lo_w = @ns0b.x1 + island_after(0)
      blk = 2 * dpair_w + SITE_W
      gl2 = [gl2, Romux.snap(lo_w) - SITE_W - blk].max
      2.times { |i| isl, a, b = dpair(i + 2, i.zero? ? gl2 : @g.last[1] + SITE_W); @nd << isl; @g << [a, b] }
      # the X_P load's gate under the X_N load's gate, so the VBP strap finds a column in both
      @wp = [@wp_min, Romux.snap(@wn + ga - gb, R['grid'])].max
      raise "#{@name}: the X_P load does not fit over S1's first gate" if @wp + pw > @pins_lo[3][2] - sw - R['M1_b']
      gap = (H - @wyu - lh) - (@wyl + ph)
      raise "#{@name}: load wells #{gap.round(3)} um apart (< NW.b1)" if gap < R['NW_b1'] - 1e-9
      self.width = [@g.last[1] + SITE_W, lo_w, @wn + lw + nw['load_keepout'], @wp + pw + nw['load_keepout']].max
      @ln = thin_load(:upper, @wn, @wyu, d['MLN'][:w], d['MLN'][:l], 'X_N', 'MLN', drain_left: true)
      @lp = thin_load(:lower, @wp, @wyl, d['MLP'][:w], d['MLP'][:l], 'X_P', 'MLP', drain_left: false)
    end

    def routing
      u = ->(i) { track(:upper, i) }
      t = ->(i) { track(:lower, i) }
      e1 = R['V1_a'] / 2 + R['V1_c1']
      y3, y4 = xn_xp_tracks
      to_rail(@nt, 'VSS')
      data_pins(@nd.zip(@g))
      # S0_N / S0_P: S0B's pads join S0A's pins on t0 / t1 (Metal2 over S1's pins, which
      # reach up to t3 instead); each pin spans its own wire's track and a free one
      top = { 'S0_N' => t[2], 'S0_P' => t[3], 'S1_N' => t[3], 'S1_P' => t[3] }
      wire = { 'S0_N' => t[0], 'S0_P' => t[1] }
      @pins_lo.each_with_index do |(isl, gi, x, net), k|
        py = gate_pad(isl, gi, x, net)
        if k >= 4    # S0B: no pin, a via onto the S0A pin's wire
          m1v(x, py[0], wire[net]); via(x, wire[net])
          m2h(wire[net], @pins_lo[k - 4][2], x, tag: "m2:#{net}")
          next
        end
        m1v(x, py[0], top[net] + e1); pin(net, x, py[0], top[net] + e1)
        via(x, wire[net]) if wire[net]
      end
      @m3 = []
      # X_N: one u3 wire over the four pairs and the X_N load's drain; pin in the empty upper
      # stretch right of the tail, over u3..u1
      xn = @nd.map { |isl| strip_via(isl, 'X_N', y3) }
      xdn = @ln[:drain_x]; m1v(xdn, y3, mid(@ln[:isl])); via(xdn, y3)
      xnp = Romux.snap(@gtr + SITE_W)
      raise "#{@name}: no room for the X_N pin" if xnp > @g[2][0] - SITE_W + 1e-9
      m2h(y3, [xn.min, xdn].min, [xn.max, xdn].max, tag: 'm2:X_N')
      via(xnp, y3); m1v(xnp, y3 - e1, u[1] + e1); pin('X_N', xnp, y3 - e1, u[1] + e1)
      @xm = nil
      # X_P: each group joined on Metal3 along u0 (a Metal2 wire there would box the pair's _N
      # pins under it), down on Metal3 to the u4 wire; the load's drain up to it on Metal3;
      # pin in the lower half right of S1's second pad, over t1..t3
      xg = xp_groups([[@nd[0], @nd[1]], [@nd[2], @nd[3]]], y4)
      xpp = Romux.snap(@pins_lo[3][2] + SITE_W)
      raise "#{@name}: no room for the X_P pin" if xpp > @ns1.x1 - SITE_W + 1e-9
      m2v_between(xpp, t[3], y4 + R['M2_a'] / 2); via(xpp, t[3], dir: :v)
      m1v(xpp, t[2] - e1, t[3] + e1); pin('X_P', xpp, t[2] - e1, t[3] + e1)
      # c0..c3: the data pair's middle strip (u1) down on Metal3 to its S0 pair's strip (t3)
      c_drops([[@nd[0], @ns0a, 'c0'], [@nd[1], @ns0a, 'c1'], [@nd[2], @ns0b, 'c2'], [@nd[3], @ns0b, 'c3']])
      # e0, e1: S0 pair to S1 on t2
      # e0's via on S1 sits left of its strip (its Metal1 landing a jog) so the wire's end clears a Via1
      # landing on the S1_N pin at t2 by M2.b
      m2e = R['V1_a'] / 2 + R['M2_c1']
      [[@ns0a, 'e0'], [@ns0b, 'e1']].each do |s0, net|
        a = strip_via(s0, net, t[2])
        b = sx(@ns1, net)
        m1v(b, t[2], mid(@ns1))
        if net == 'e0'
          lim = @pins_lo[2][2] - 2 * m2e - R['M2_b']
          bv = [b, (lim / R['grid'] + 1e-9).floor * R['grid']].min
          b = bv
        end
        via(b, t[2])
        m2h(t[2], a, b, tag: "m2:#{net}")
      end
      # t: tail (u0) down on Metal3 to t2, to S1's t strip
      a = strip_via(@nt, 't', u[0]); m2pad(a, u[0], :down)
      b = strip_via(@ns1, 't', t[2])
      m2h(t[2], b, a, tag: 'm2:t'); m3v(a, u[0], t[2], tag: 'm3:t'); @m3 << a
      # tail gates, as in romux_sclmux2
      tail_gates(u[0])
      xb = m3_slot([@ln, @lp].map { |ld| ld[:gate] }, @m3 + [@gt, @gtr])
      py = gate_pad(@ln[:isl], 0, xb, 'VBP', yc: @ln[:pad_yc])
      m1v(xb, u[2], py[1]); via(xb, u[2]); m2pad(xb, u[2], :h)
      py = gate_pad(@lp[:isl], 0, xb, 'VBP')
      y = T['bias_tracks']['VBP'].min
      m1v(xb, y, py[1]); via(xb, y)
      bias_strap('VBP', xb, [u[2]], land: false)
      # the X_P load's drain: via on t3, a Metal2 jog to a free Metal3 column, up to the u4 wire
      xdp = @lp[:drain_x]; m1v(xdp, t[3], mid(@lp[:isl])); via(xdp, t[3])
      @xm = m3_slot([[xdp - 2 * SITE_W, xdp + 2 * SITE_W]], @m3 + [@gt, @gtr, xb])
      m2h(t[3], xdp, @xm); m2pad(@xm, t[3], :h)
      m3v(@xm, t[3], y4, tag: 'm3:X_P')
      m2h(y4, [xg.min, @xm, xpp].min, [xg.max, @xm, xpp].max, tag: 'm2:X_P')

    end
  end

  CELLS << [SCLMux4, 'romux_sclmux4', []]
end
