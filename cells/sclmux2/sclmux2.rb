# romux_sclmux2: STSCL X = S ? A1 : A0, in two halves around two thin load wells.
# Upper half (NMOS row at the top edge): [pad A0_P | D0: X_N A0_P c0 A0_N X_P | pad A0_N]
#   [pad VBN2 | TAIL: t VBN2 . VBN1 VSS] [pad A1_N | D1: X_P A1_N c1 A1_P X_N | pad A1_P];
#   above the tail (toward VDD) the X_N load: a thin drain-tied load (Cell#thin_load) in its
#   own NWell, ntap beside its drain (tag tie:MLN).
# Lower half: [SEL: c0 S_N t S_P c1, pads inside the long gates] and the X_P load's well
#   above the select pair's right end (tie:MLP). The two load wells are NW.b1 apart vertically.
# Signal pins sit on the Metal1 x grid and each spans two free Metal2 tracks; nets joining
# the halves go down on Metal3 (Via2 at both ends). Bias tracks run full width in both halves
# (Cell#bias_tracks); Metal3 straps join each pair, the tail gates and the load gates tap them.
# The tail gates are tagged tail:MT2 and tail:MT1 (a test deletes one in a copy: a bypassed tail device).
require_relative '../../layout/lib/romux_layout'

module Romux
  class SCLMux2 < DeviceCell
    FAMILY = 'sclmux2'

    def rails
      scl_rails
    end

    def devices
      l = ->(m) { @dv[m][:l] }
      %w[MD0P MD0N MD1P MD1N MSP MSN MT1 MT2 MLP MLN].each { |m| single_finger!(m, m) }
      @d0 = [[['A0_P', l['MD0P']], ['A0_N', l['MD0N']]], ['X_N', 'c0', 'X_P']]
      @d1 = [[['A1_N', l['MD1N']], ['A1_P', l['MD1P']]], ['X_P', 'c1', 'X_N']]
      @sl = [[['S_N', l['MSN']], ['S_P', l['MSP']]], ['c0', 't', 'c1']]
      @tl = [[['VBN2', l['MT2']], ['VBN1', l['MT1']]], ['t', nil, 'VSS']]
    end

    # the select pair is minimum length in long diffusions: each pad column inside keeps a Via1
    # landing on it M2.b from a landing on either strip, so the S pins keep their tracks
    def sel_ext
      d = @dv['MSP']
      vclear = R['V1_a'] + 2 * R['M2_c1'] + R['M2_b']
      off = d[:w] < R['Cnt_a'] + 2 * R['Cnt_c'] - 1e-9 ? R['Gat_d'] + R['Cnt_c'] : R['Cnt_f']
      Romux.snap((2 * vclear + SITE_W - 2 * off - R['Cnt_a'] - d[:l]) / 2, R['grid'])
    end

    def placement
      d = @dv
      nw = T['nwell']
      up = :upper
      sw = D['strip_w'] / 2
      @g0 = D['edge_margin']
      @nd0 = island(:n, up, island_after(@g0), d['MD0P'][:w], *@d0, name: 'D0')
      @gr0 = pad_col_after(@nd0.x1)
      # X_N load well: its first Metal1 clears the A0_N pin by M1.b
      @wn = Romux.snap([nw['load_keepout'], @gr0 + sw + R['M1_b'] - thin_m1_left(true)].max, R['grid'])
      lw, lh = thin_load_size(d['MLN'][:w], d['MLN'][:l])
      wtop = D['n_y0'] + [d['MD0P'][:w], d['MD1P'][:w]].max + R['NW_d']
      # the tail sits under the load well when its Activ keeps NW.d to it, else beside it
      tmax = [d['MT2'][:w], d['MT1'][:w]].max
      under = D['n_y0'] + tmax + R['NW_d'] <= [wtop, nw['load_y0']].max + 1e-9 ||
              D['n_y0'] + [d['MT2'][:w], d['MT1'][:w]].max + R['NW_d'] + lh <= MID - R['NW_b1'] / 2 - 1e-9
      if under   # the load's gate poly (its Activ - Gat.c) keeps Gat.b from the tail's pad poly
        tw = tmax
        pad_top = D['n_y0'] + tw + D['pad_clear'] + R['Cnt_a'] / 2 + D['pad'] / 2
        wtop = [wtop, D['n_y0'] + tw + R['NW_d'],
                pad_top + R['Gat_b'] + R['Gat_c'] - (lh - d['MLN'][:w]) / 2].max
      end
      @wyu = [nw['load_y0'], wtop].max
      @gt = under ? @gr0 + SITE_W : pad_col_after(@wn + lw + R['NW_d'])
      @nt = island(:n, up, island_after(@gt), d['MT2'][:w], *@tl, ws: [d['MT2'][:w], d['MT1'][:w]], name: 'TAIL',
                   gate_tags: ['tail:MT2', 'tail:MT1'])
      vdd_right = @wn + lw - R['NW_c'] - R['Cnt_c'] - R['Cnt_a'] / 2
      @gtr = pad_col_after(@nt.x1)
      @gl1 = [@gtr + SITE_W, Romux.snap(vdd_right + 2 * sw + R['M1_b'])].max
      @nd1 = island(:n, up, island_after(@gl1), d['MD1P'][:w], *@d1, name: 'D1')
      @gr1 = pad_col_after(@nd1.x1)
      # lower half: the select pair, pads inside its long gates
      @ns = island(:n, :lower, island_after(0), d['MSP'][:w], *@sl, name: 'SEL', sd_ext: sel_ext)
      @gs0 = gate_col(@ns, 0)
      @gs1 = gate_col(@ns, 1)
      @wp = Romux.snap([nw['load_keepout'], @gs1 + sw + R['M1_b'] - thin_m1_left(false)].max, R['grid'])
      pw, ph = thin_load_size(d['MLP'][:w], d['MLP'][:l])
      @wyl = [nw['load_y0'], D['n_y0'] + d['MSP'][:w] + R['NW_d']].max
      gap = (H - @wyu - lh) - (@wyl + ph)
      raise "#{@name}: load wells #{gap.round(3)} um apart (< NW.b1)" if gap < R['NW_b1'] - 1e-9
      self.width = [@gr1 + SITE_W, @wn + lw + nw['load_keepout'], @wp + pw + nw['load_keepout'],
                    @ns.x1 + island_after(0)].max
      @ln = thin_load(up, @wn, @wyu, d['MLN'][:w], d['MLN'][:l], 'X_N', 'MLN', drain_left: true)
      @lp = thin_load(:lower, @wp, @wyl, d['MLP'][:w], d['MLP'][:l], 'X_P', 'MLP', drain_left: false)
    end

    def routing
      u = ->(i) { track(:upper, i) }   # 0: 5.88 1: 5.46 2: 5.04 3: 4.62 4: 4.20
      t = ->(i) { track(:lower, i) }   # 0: 1.68 1: 2.10 2: 2.52 3: 2.94 4: 3.36
      e1 = R['V1_a'] / 2 + R['V1_c1']
      to_rail(@nt, 'VSS')
      # inputs: upper pins from the pad toward VDD over u1, u2; lower pins over t0, t1
      ulo = u[3] - e1        # the pins reach u3 too: a second Metal2 track a router can land on
      [[@nd0, 0, @g0, 'A0_P'], [@nd0, 1, @gr0, 'A0_N'], [@nd1, 0, @gl1, 'A1_N'], [@nd1, 1, @gr1, 'A1_P']].each do |isl, gi, x, net|
        py = gate_pad(isl, gi, x, net)
        m1v(x, ulo, py[1]); pin(net, x, ulo, py[1])
      end
      lhi = t[1] + e1
      [[0, @gs0, 'S_N'], [1, @gs1, 'S_P']].each do |gi, x, net|
        py = gate_pad(@ns, gi, x, net)
        m1v(x, py[0], lhi); pin(net, x, py[0], lhi)
      end
      # X_N: both data pairs and the X_N load's drain, each by Via1 on u3 and Metal2 down to a
      # Metal2-only u4 wire (no pin reaches u4, so u3 stays free between them); pin at the right
      # end (lower half)
      xn0 = strip_via(@nd0, 'X_N', u[3]); xn1 = strip_via(@nd1, 'X_N', u[3])
      xdn = @ln[:drain_x]; m1v(xdn, u[3], yy(:upper, (@ln[:isl].y0 + @ln[:isl].y1) / 2)); via(xdn, u[3])
      # X_P: both data pairs (u0, each down on Metal3) and the X_P load's drain meet on t4
      # (Metal2 only: a Via1 there would crowd the VDD rail); pin at the second-last column
      xpp = @gr1 - SITE_W
      xnp = @gr1
      xs = [@nd0, @nd1].map do |isl|
        x = strip_via(isl, 'X_P', u[0])
        m2sq(x, u[0], :upper)
        m3v(x, u[0], t[4], tag: 'm3:X_P')
        x
      end
      xdp = @lp[:drain_x]; m1v(xdp, t[3], yy(:lower, (@lp[:isl].y0 + @lp[:isl].y1) / 2)); via(xdp, t[3])
      m2v_between(xdp, t[3], t[4])
      m2h(t[4], xs.min, xpp, tag: 'm2:X_P')
      [xn0, xn1, xdn].each { |x| m2v_between(x, u[4], u[3]) }
      m2h(u[4], xn0, xnp, tag: 'm2:X_N')
      [[xpp, t[4], 'X_P'], [xnp, u[4], 'X_N']].each do |x, y, net|
        m2v(x, y, t[3]); via(x, t[3], dir: :v)
        m1v(x, t[1] - e1, t[3] + e1); pin(net, x, t[1] - e1, t[3] + e1)
      end
      # c0: D0 (u1) down on Metal3 to t3, to the select pair's c0 strip
      a = strip_via(@nd0, 'c0', u[1], dir: :v); m2pad(a, u[1], :v)
      b = strip_via(@ns, 'c0', t[3])
      m2h(t[3], b, a, tag: 'm2:c0'); m3v(a, u[1], t[3], tag: 'm3:c0'); @m3 = [a]
      # c1: D1 (u1) down on Metal3 to t0, to the select pair's c1 strip (under the load well)
      a = strip_via(@nd1, 'c1', u[1], dir: :v); m2pad(a, u[1], :v)
      b = strip_via(@ns, 'c1', t[0])
      m2h(t[0], b, a, tag: 'm2:c1'); m3v(a, u[1], t[0], tag: 'm3:c1'); @m3 << a
      # t: tail (u0) down on Metal3 to t2, to the select pair's t strip
      a = strip_via(@nt, 't', u[0]); m2pad(a, u[0], :down)
      b = strip_via(@ns, 't', t[2])
      m2h(t[2], b, a, tag: 'm2:t'); m3v(a, u[0], t[2], tag: 'm3:t'); @m3 << a
      # tail gates: pads to u0, Via2 onto their bias straps
      tail_gates(u[0])
      # load gates: one VBP strap between the t and VBN1 straps (Metal3 pitch). The X_N load's
      # pad faces the VDD line and taps the strap by Via1 + Via2 on u2 (the tail's gate poly may
      # run above it); the X_P load's pad faces the lower edge, Via1 onto the VBP track copy.
      xb = m3_slot([@ln, @lp].map { |ld| ld[:gate] }, [@m3, xs].flatten + [@gt, @gtr])
      py = gate_pad(@ln[:isl], 0, xb, 'VBP', yc: @ln[:pad_yc])
      m1v(xb, u[2], py[1]); via(xb, u[2]); m2pad(xb, u[2], :h)
      py = gate_pad(@lp[:isl], 0, xb, 'VBP')
      y = T['bias_tracks']['VBP'].min
      m1v(xb, y, py[1]); via(xb, y)
      bias_strap('VBP', xb, [u[2]], land: false)
    end
  end

  CELLS << [SCLMux2, 'romux_sclmux2', []]
end
