# romux_c2scl: CMOS A -> STSCL X, laid as romux_sclmux2 (thin drain-tied loads NW.b1 apart,
# the tail under the X_N load). Left: the complement inverter as a CMOS column (NMOS MNI, PMOS
# MPI in a VDD NWell band that matches the CMOS cells' band, so it merges with a CMOS
# neighbour's; ntap under the VDD rail). Upper half: [pad A (the pin) | pair: X_N A t ab X_P |
# pad ab] [pad VBN2 | TAIL | pad VBN1] with the X_N load (tie:MLN) above the tail; lower half
# right of the inverter: the X_P load (tie:MLP). Both loads keep NW.b1 from the VDD band.
require_relative '../../layout/lib/romux_layout'

module Romux
  class C2SCL < DeviceCell
    FAMILY = 'c2scl'

    # the VDD band's well and implant at the side edges, mirrored into the upper half
    def edge_mirror_layers
      %w[pSD]
    end

    def rails
      scl_rails
      vdd_band
    end

    # the inverter's VDD well band, ntap and PMOS pSD over x 0..@xc (as Cell#taps draws them)
    def vdd_band
      nw = T['nwell']
      th = T['taps']['height'] / 2
      pe = T['taps']['psd_enclosure']
      xt = @xc - R['NW_e']
      box('Activ', 0, MID - th, xt, MID + th, tag: 'ntap')
      c = R['Cnt_a'] / 2
      n = ((xt - R['Cnt_c']) / T['taps']['pitch'] + 1e-9).floor
      n.times do |k|
        x = (k + 0.5) * T['taps']['pitch']
        box('Cont', x - c, MID - c, x + c, MID + c, tag: 'cont:VDD:tap')
      end
      box('NWell', -nw['x_overhang'], nw['y0'], @xc, H - nw['y0'], tag: 'nwell:VDD')
      hbox('pSD', :lower, -nw['psd_x_overhang'], nw['y0'], @np.x1 + R['pSD_c'], MID - th - pe)
    end

    def devices
      @dv.each_key { |m| single_finger!(m, m) }
      l = ->(m) { @dv[m][:l] }
      @dp = [[['A', l['MDP']], ['ab', l['MDN']]], ['X_N', 't', 'X_P']]
      @tl = [[['VBN2', l['MT2']], ['VBN1', l['MT1']]], ['t', nil, 'VSS']]
      raise "#{@name}: MNI and MPI gates differ in length" unless (l['MNI'] - l['MPI']).abs < 1e-9
      @inv = [[['A', l['MNI']]], ['VSS', 'ab']]
      @invp = [[['A', l['MPI']]], ['VDD', 'ab']]
    end

    def placement
      d = @dv
      nw = T['nwell']
      sw = D['strip_w'] / 2
      gi = D['edge_margin']
      @nn, @np = pair(:lower, island_after(gi), d['MNI'][:w], d['MPI'][:w], @inv, @invp, 'INV')
      @gi = gi
      @xc = Romux.snap(@np.x1 + R['NW_c'], R['grid'])
      # upper: the pair keeps NW.d from the band (its Activ reaches into the band's height)
      @g0 = Romux.snap(@xc + R['NW_d'] - island_after(0))
      @nd = island(:n, :upper, island_after(@g0), d['MDP'][:w], *@dp, name: 'D')
      @gr = pad_col_after(@nd.x1)
      lw, lh = thin_load_size(d['MLN'][:w], d['MLN'][:l])
      pw, ph = thin_load_size(d['MLP'][:w], d['MLP'][:l])
      @wn = Romux.snap([@xc + R['NW_b1'], @gr + sw + R['M1_b'] - thin_m1_left(true)].max, R['grid'])
      tw = [d['MT2'][:w], d['MT1'][:w]].max
      @wyl = [nw['load_y0'], D['n_y0'] + d['MNI'][:w] + R['NW_d']].max
      wtop = D['n_y0'] + d['MDP'][:w] + R['NW_d']
      pad_top = D['n_y0'] + tw + D['pad_clear'] + R['Cnt_a'] / 2 + D['pad'] / 2
      wt = [wtop, D['n_y0'] + tw + R['NW_d'], pad_top + R['Gat_b'] + R['Gat_c'] - (lh - d['MLN'][:w]) / 2].max
      under = H - [nw['load_y0'], wt].max - lh - (@wyl + ph) >= R['NW_b1'] - 1e-9
      @wyu = [nw['load_y0'], under ? wt : wtop].max
      @gt = under ? @gr + SITE_W : pad_col_after(@wn + lw + R['NW_d'])
      @nt = island(:n, :upper, island_after(@gt), tw, *@tl, ws: [d['MT2'][:w], d['MT1'][:w]], name: 'TAIL', gate_tags: ['tail:MT2', 'tail:MT1'])
      @gtr = pad_col_after(@nt.x1)
      ga = R['NW_e'] + thin_tap[0] + thin_gap + R['Cnt_c'] + R['Cnt_a'] + R['Cnt_f']
      gb = R['NW_c'] + R['Cnt_c'] + R['Cnt_a'] + R['Cnt_f']
      @wp = Romux.snap([@xc + R['NW_b1'], nw['load_keepout'], @wn + ga - gb].max, R['grid'])
      gap = (H - @wyu - lh) - (@wyl + ph)
      raise "#{@name}: load wells #{gap.round(3)} um apart (< NW.b1)" if gap < R['NW_b1'] - 1e-9
      # two output pin columns right of everything in the lower half
      @xo = Romux.snap(@wp + pw + R['NW_e'] + sw + R['M1_b'])
      self.width = [@gtr + SITE_W, @xo + 2 * SITE_W, @wn + lw + nw['load_keepout'],
                    @wp + pw + nw['load_keepout']].max
      @ln = thin_load(:upper, @wn, @wyu, d['MLN'][:w], d['MLN'][:l], 'X_N', 'MLN', drain_left: true)
      @lp = thin_load(:lower, @wp, @wyl, d['MLP'][:w], d['MLP'][:l], 'X_P', 'MLP', drain_left: false)
    end

    def routing
      u = ->(i) { track(:upper, i) }
      t = ->(i) { track(:lower, i) }
      e1 = R['V1_a'] / 2 + R['V1_c1']
      to_rail(@nt, 'VSS')
      to_rail(@nn, 'VSS')
      to_rail(@np, 'VDD')
      join_gate(@nn, @np, 0)
      join_np(@nn, @np, 'ab')
      # A: the pin is the pair's pad (upper, over u1..u2); Metal2 down to t3, over to the
      # inverter's pad column
      py = gate_pad(@nd, 0, @g0, 'A')
      m1v(@g0, u[2] - e1, py[1]); pin('A', @g0, u[2] - e1, py[1])
      via(@g0, u[1], dir: :v)
      m2v_between(@g0, t[3], u[1])
      m2h(t[3], @gi, @g0, tag: 'm2:A')
      via(@gi, t[3])
      pi = gate_pad(@nn, 0, @gi, 'A')
      m1v(@gi, pi[0], t[3])
      # ab: the pair's pad (upper) down on Metal3 to t2, over to the inverter's ab strip
      pb = gate_pad(@nd, 1, @gr, 'ab')
      m1v(@gr, u[1], pb[1]); via(@gr, u[1]); m2pad(@gr, u[1], :h)
      xab = sx(@np, 'ab')
      m1v(xab, t[2], yy(:lower, (@np.y0 + @np.y1) / 2)); via(xab, t[2])
      m2h(t[2], xab, @gr, tag: 'm2:ab')
      m3v(@gr, u[1], t[2], tag: 'm3:ab')
      @m3 = [@gr]
      # t: pair to tail on u0
      a = strip_via(@nd, 't', u[0]); b = strip_via(@nt, 't', u[0])
      m2h(u[0], a, b, tag: 'm2:t')
      # X_N on u3 to the X_N load's drain and down to its pin (lower half, last column)
      xn = strip_via(@nd, 'X_N', u[3])
      xdn = @ln[:drain_x]; m1v(xdn, u[3], mid(@ln[:isl])); via(xdn, u[3])
      xnp = @xo + SITE_W
      m2h(u[3], xn, xnp, tag: 'm2:X_N')
      m2v(xnp, u[3], t[3]); via(xnp, t[3], dir: :v)
      m1v(xnp, t[1] - e1, t[3] + e1); pin('X_N', xnp, t[1] - e1, t[3] + e1)
      # X_P: the pair's strip on u2, down on Metal3 to the Metal2-only t4 wire
      xp = strip_via(@nd, 'X_P', u[2]); m2pad(xp, u[2], :left)
      m3v(xp, u[2], t[4], tag: 'm3:X_P'); @m3 << xp
      # tail gates and the VBP strap, as in romux_sclmux2
      tail_gates(u[0])
      xb = m3_slot([@ln, @lp].map { |ld| ld[:gate] }, @m3 + [@gt, @gtr])
      py = gate_pad(@ln[:isl], 0, xb, 'VBP', yc: @ln[:pad_yc])
      m1v(xb, u[2], py[1]); via(xb, u[2]); m2pad(xb, u[2], :h)
      py = gate_pad(@lp[:isl], 0, xb, 'VBP')
      m1v(xb, T['bias_tracks']['VBP'].min, py[1]); via(xb, T['bias_tracks']['VBP'].min)
      bias_strap('VBP', xb, [u[2]], land: false)
      # the X_P load's drain up to t4 (Metal2), the pin in the lower half
      xdp = @lp[:drain_x]; m1v(xdp, t[3], mid(@lp[:isl])); via(xdp, t[3])
      m2v_between(xdp, t[3], t[4])
      xpp = @xo
      m2h(t[4], xp, xpp, tag: 'm2:X_P')
      m2v_between(xpp, t[3], t[4]); via(xpp, t[3], dir: :v)
      m1v(xpp, t[1] - e1, t[3] + e1); pin('X_P', xpp, t[1] - e1, t[3] + e1)
    end
  end

  CELLS << [C2SCL, 'romux_c2scl', []]
end
