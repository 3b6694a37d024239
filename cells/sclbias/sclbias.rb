# romux_sclbias: the STSCL bias cell. A CMOS zone on the left in a VDD well (the lower half's
# band, stopping above the ntap, and the MOS capacitor MC's well across the middle) and, NW.b1
# to its right and load_keepout from the right edge, the replica load MRL alone in a thin
# drain-tied well (tie:MRL) in the upper half.
# Lower half: [pad SLEEP | N1: IREF (SLEEP) VSS (SLEEP) slb  under  P1: VDD (SLEEP) slb]
#   [pads | TG1: r1 (slb/SLEEP) VBN1] [pad | N2: VBN1 (SLEEP) VSS (SLEEP) VBN2]
#   [pads | TG2: VBN2 (slb/SLEEP) IREF] [P4: d1 (d1) VDD (d1) VBP (slb) VDD, pads inside, the
#   VBP clamp MKP's pad after it] [MC]
# Upper half: [pad IREF | U1: IREF (IREF) r1 (r1) VSS | pad r1] [pad rep | U2: d1 (rep) ot
#   (VSW) VBP | pad VSW] [pad VBN2 | U3: ot (VBN2) . (VBN1) VSS | pad VBN1]
#   [pad VBN2 | U4: rep (VBN2) . (VBN1) VSS | pad VBN1]
# Lower tracks: t0 slb, t1 IREF, t2 SLEEP, t3 the VBN1/VBN2 ties, t4 a d1 jog; upper: u0 ot
# and the VBN1 taps, u1 d1 (ending left of VSW), u3 rep; u2 free at VSW (U2's VBP strip by
# Via1 onto the VBP track). r1, IREF, d1 cross the halves on Metal3; VBN1/VBN2/VBP on their straps.
require_relative '../../layout/lib/romux_layout'

module Romux
  class SCLBias < DeviceCell
    FAMILY = 'sclbias'

    def devices
      @dv.each_key { |m| single_finger!(m, m) }
      same = ->(a, b) { raise "#{@name}: #{a} and #{b} must match in W" unless (@dv[a][:w] - @dv[b][:w]).abs < 1e-9 }
      same['MK3', 'MNI']; same['MK1', 'MK2']; same['MO3', 'MO4']; 
      same['MO1', 'MO2']
    end

    def l(m)
      @dv[m][:l]
    end

    def w(m)
      @dv[m][:w]
    end

    # the VDD band's well and implant at the side edges, mirrored into the upper half
    def edge_mirror_layers
      %w[NWell pSD]
    end

    def rails
      scl_rails
      nw = T['nwell']
      th = T['taps']['height'] / 2
      pe = T['taps']['psd_enclosure']
      # the ntap stops before MC's implant (ntap_psd_gap), the PMOS implant band at MC's
      xe = @mc.x0 - R['pSD_c'] - nw['ntap_psd_gap']
      box('Activ', 0, MID - th, xe, MID + th, tag: 'ntap')
      c = R['Cnt_a'] / 2
      n = ((xe - R['Cnt_c'] - R['Cnt_a']) / T['taps']['pitch'] + 0.5 + 1e-9).floor
      n.times do |k|
        x = (k + 0.5) * T['taps']['pitch']
        box('Cont', x - c, MID - c, x + c, MID + c, tag: 'cont:VDD:tap')
      end
      box('NWell', -nw['x_overhang'], nw['y0'], @xv, MID + th + R['NW_e'], tag: 'nwell:VDD')
      hbox('pSD', :lower, -nw['psd_x_overhang'], nw['y0'], @mc.x0 - R['pSD_c'], MID - th - pe)
      # MC: its own well and implant across the middle (joins the band)
      box('NWell', @mc.x0 - R['NW_c'], @mc.y0 - R['NW_c'], @mc.x1 + R['NW_c'], @mc.y1 + R['NW_c'], tag: 'nwell:VDD')
      box('pSD', @mc.x0 - R['pSD_c'], @mc.y0 - R['pSD_i'], @mc.x1 + R['pSD_c'], @mc.y1 + R['pSD_i'])
    end

    def placement
      lo = :lower
      up = :upper
      # ---- lower half
      @g1 = D['edge_margin']
      @n1 = island(:n, lo, island_after(@g1), w('MK3'), [['SLEEP', l('MK3')], ['SLEEP', l('MNI')]], ['IREF', 'VSS', 'slb'], name: 'N1')
      pw = Cell.island_w([['SLEEP', l('MPI')]], ['VDD', 'slb'])
      @p1 = island(:p, lo, @n1.x1 - pw, w('MPI'), [['SLEEP', l('MPI')]], ['VDD', 'slb'], name: 'P1')
      raise "#{@name}: MPI's gate must lie over MNI's" unless (@p1.gates[0][1] - @n1.gates[1][1]).abs < 1e-6
      @g2 = pad_col_after(@n1.x1)
      x = island_after(@g2)
      raise "#{@name}: MSN1/MSP1 gate lengths differ" unless l('MSN1') == l('MSP1')
      @n3 = island(:n, lo, x, w('MSN1'), [['slb', l('MSN1')]], ['r1', 'VBN1'], name: 'TG1N')
      @p2 = island(:p, lo, x, w('MSP1'), [['SLEEP', l('MSP1')]], ['r1', 'VBN1'], name: 'TG1P')
      @g4 = pad_col_after([@n3.x1, @p2.x1].max)
      @n2 = island(:n, lo, island_after(@g4), w('MK1'), [['SLEEP', l('MK1')], ['SLEEP', l('MK2')]], ['VBN1', 'VSS', 'VBN2'], name: 'N2')
      @g3 = pad_col_after(@n2.x1)
      x = island_after(@g3)
      raise "#{@name}: MSN2/MSP2 gate lengths differ" unless l('MSN2') == l('MSP2')
      @n4 = island(:n, lo, x, w('MSN2'), [['slb', l('MSN2')]], ['VBN2', 'IREF'], name: 'TG2N')
      @p3 = island(:p, lo, x, w('MSP2'), [['SLEEP', l('MSP2')]], ['VBN2', 'IREF'], name: 'TG2P')
      x = island_after(pad_col_after([@n4.x1, @p3.x1].max))
      @p4 = island(:p, lo, x, w('MO3'), [['d1', l('MO3')], ['d1', l('MO4')], ['slb', l('MKP')]], ['d1', 'VDD', 'VBP', 'VDD'],
                   name: 'P4', ws: [w('MO3'), w('MO4'), w('MKP')])
      # ---- upper half
      @u = []
      g = D['edge_margin']
      specs = [[%w[MA2 MA1], [['IREF', l('MA2')], ['r1', l('MA1')]], ['IREF', 'r1', 'VSS'], 'U1'],
               [%w[MO1 MO2], [['rep', l('MO1')], ['VSW', l('MO2')]], ['d1', 'ot', 'VBP'], 'U2'],
               [%w[MO6 MO5], [['VBN2', l('MO6')], ['VBN1', l('MO5')]], ['ot', nil, 'VSS'], 'U3'],
               [%w[MR2 MR1], [['VBN2', l('MR2')], ['VBN1', l('MR1')]], ['rep', nil, 'VSS'], 'U4']]
      specs.each do |devs, gates, diffs, name|
        # MC (W along y across the middle) under the narrow U3, before U4
        if name == 'U4'
          place_mc
          g = [g, Romux.snap(@mc.strips.map { |st| st[1] }.max + D['strip_w'] + R['M1_b']),
               Romux.snap(@mc.x1 + R['NW_c'] + R['NW_d'] - island_after(0))].max
        end
        tags = name == 'U4' ? ['tail:MR2', 'tail:MR1'] : (name == 'U3' ? ['tail:MO6', 'tail:MO5'] : nil)
        isl = island(:n, up, island_after(g), w(devs[0]), gates, diffs, name: name, gate_tags: tags,
                     ws: devs.map { |m| w(m) })
        gr = pad_col_after(isl.x1)
        @u << [isl, g, gr]
        g = gr + SITE_W
      end
      @xv = Romux.snap(@mc.x1 + R['NW_c'], R['grid'])
      nw = T['nwell']
      lw, lh = thin_load_size(w('MRL'), l('MRL'))
      @wr = Romux.snap([@xv + R['NW_b1'], @u.last[2] + D['strip_w'] / 2 + R['M1_b'] - thin_m1_left(true)].max, R['grid'])
      @wyr = [nw['load_y0'], D['n_y0'] + @u.map { |i, _, _| i.y1 - i.y0 }.max + R['NW_d']].max
      self.width = [@wr + lw + nw['load_keepout'], @xv + nw['x_overhang']].max
      @lr = thin_load(up, @wr, @wyr, w('MRL'), l('MRL'), 'rep', 'MRL', drain_left: true)
    end

    # MC across the middle: W along y centred on the VDD line, right of P4 and of the upper
    # islands placed so far whose NMOS would sit within NW.d of MC's well
    def place_mc
      x = [Romux.snap(@p4.x1 + R['Act_b'] + 2 * R['pSD_c'], R['grid']), island_after(pad_col_after(@p4.x1))].max
      hi = @u.select { |i, _, _| H - (i.y1 - i.y0) - D['n_y0'] < MID + w('MC') / 2 + R['NW_c'] + R['NW_d'] }
      hi.each { |i, _, gr| x = [x, Romux.snap(gr + D['pad'] / 2 + R['Gat_d'] + R['NW_c'] + R['NW_d'], R['grid'])].max }
      # the strips' contacts stop a Via1 landing plus M1.b short of the top (U3's VBN1 pad
      # column may pass over one to the upper u0 track)
      top = MID + w('MC') / 2
      cut = R['V1_a'] + R['V1_c1'] + R['M1_b']
      @mc = island(:p, :lower, x, w('MC'), [['VBP', l('MC')]], ['VDD', 'VDD'], name: 'MC', ybase: top,
                   spans: { 0 => [top - w('MC'), top - cut], 1 => [top - w('MC'), top - cut] })
    end

    def routing
      u = ->(i) { track(:upper, i) }
      t = ->(i) { track(:lower, i) }
      e1 = R['V1_a'] / 2 + R['V1_c1']
      sw = D['strip_w'] / 2
      @m3 = []
      m3add = lambda do |x|
        bad = @m3.find { |o| (o - x).abs < R['M3_a'] + R['M3_b'] - 1e-9 }
        raise "#{@name}: Metal3 column #{x} crowds #{bad} (#{@m3.inspect})" if bad
        @m3 << x
      end
      # rails and local ties
      to_rail(@n1, 'VSS'); to_rail(@n2, 'VSS'); to_rail(@p1, 'VDD')
      [0, 2, 3].each { |k| to_rail(@u[k][0], 'VSS') }
      m1v(sx(@mc, 'VDD'), MID, mid(@mc))
      @mc.strips.each { |_, x, sp| m1v(x, sp[0] + 0.1, sp[1] - 0.1) }
      join_np(@n1, @p1, 'slb')
      join_np(@n3, @p2, 'r1'); join_np(@n3, @p2, 'VBN1')
      join_np(@n4, @p3, 'VBN2'); join_np(@n4, @p3, 'IREF')
      join_gate(@n1, @p1, 1)
      # SLEEP: N1's pads (shared bar) is the pin, over t0, t1; wire t2 to TG1/TG2's PMOS pads, N2's pad
      ps = two_pad(@n1, @g1, 'SLEEP')
      m1v(@g1, ps[0], t[2] + e1); pin('SLEEP', @g1, ps[0], t[2] + e1); via(@g1, t[2])
      xs = [@g1]
      [[@p2, @g2], [@p3, @g3]].each do |p, g|
        pp = gate_pad(p, 0, g, 'SLEEP'); m1v(g, t[2], pp[1]); via(g, t[2]); xs << g
      end
      p2 = two_pad(@n2, @g4, 'SLEEP'); m1v(@g4, p2[0], t[2]); via(@g4, t[2]); xs << @g4
      m2h(t[2], xs.min, xs.max, tag: 'm2:SLEEP')
      # slb on t0: N1/P1's slb strip, TG1/TG2's NMOS pads, the VBP clamp's pad (after P4)
      xb = [sx(@n1, 'slb')]; via(xb[0], t[0])
      gk = pad_col_after(@p4.x1)
      pk = gate_pad(@p4, 2, gk, 'slb'); m1v(gk, pk[0], t[0]); via(gk, t[0]); xb << gk
      @p4.strips.each { |n, xv4, sp| m1v(xv4, MID, yy(:lower, (sp[0] + sp[1]) / 2)) if n == 'VDD' }
      [[@n3, @g2], [@n4, @g3]].each do |n, g|
        pp = gate_pad(n, 0, g, 'slb'); m1v(g, pp[0], t[0]); via(g, t[0]); xb << g
      end
      m2h(t[0], xb.min, xb.max, tag: 'm2:slb')
      # VBN1 / VBN2 ties on t3, each with its own strap column
      a = sx(@n3, 'VBN1'); b = sx(@n2, 'VBN1')
      via(a, t[3]); m1v(b, mid(@n2), t[3]); via(b, t[3]); m2h(t[3], a, b, tag: 'm2:VBN1')
      @sv1 = Romux.snap((a + b) / 2, R['grid']); m3add.call(@sv1)
      bias_strap('VBN1', @sv1, [t[3]], land: false)
      a = sx(@n2, 'VBN2'); b = sx(@n4, 'VBN2')
      m1v(a, mid(@n2), t[3]); via(a, t[3]); via(b, t[3]); m2h(t[3], a, b, tag: 'm2:VBN2')
      @sv2 = Romux.snap((a + b) / 2, R['grid']); m3add.call(@sv2)
      bias_strap('VBN2', @sv2, [t[3]], land: false)
      # IREF on t1: N1's IREF strip, TG2's IREF strip; Metal3 up to U1
      ui, ug, ur = @u[0]
      a = sx(@n1, 'IREF'); m1v(a, mid(@n1), t[1]); via(a, t[1])
      b = sx(@n4, 'IREF'); via(b, t[1])
      m2h(t[1], a, b, tag: 'm2:IREF')
      # U1: IREF pad (pin) tied to the IREF strip, r1 pad tied to the r1 strip
      pi = gate_pad(ui, 0, ug, 'IREF')
      yi = (pi[0] + pi[1]) / 2
      m1h(yi, ug, sx(ui, 'IREF') + sw)
      m1v(ug, u[2] - e1, pi[1]); pin('IREF', ug, u[2] - e1, pi[1])
      pr = gate_pad(ui, 1, ur, 'r1')
      yr = (pr[0] + pr[1]) / 2
      m1v(sx(ui, 'r1'), yr - sw, mid(ui)); m1h(yr, sx(ui, 'r1') - sw, ur)
      xi = sx(ui, 'IREF')
      raise "#{@name}: U1's IREF strip is not over the IREF wire" unless xi > [a, b].min - 1e-6 && xi < [a, b].max + 1e-6
      m1v(xi, u[1], strip_mid(ui, 'IREF')); via(xi, u[1]); m2pad(xi, u[1], :down); m3add.call(xi)
      m3v(xi, u[1], t[1], tag: 'm3:IREF')
      # r1: U1's r1 pad down to u1 and on Metal3 down to TG1's r1 strip: the column at the pad
      # with a jog on t3 when the pad is left of TG1's VBN1 tie, else over on u1 to a column
      # on the strip (Via1 + Via2 stacked there on t3)
      m1v(ur, u[1], pr[0]); via(ur, u[1])
      xr = sx(@n3, 'r1')
      if ur < sx(@n3, 'VBN1') - SITE_W
        m2pad(ur, u[1], :down); m3add.call(ur)
        via(xr, t[3]); m2h(t[3], [ur, xr].min, [ur, xr].max, tag: 'm2:r1')
        m3v(ur, u[1], t[3], tag: 'm3:r1')
      else
        via(xr, t[3]); m2pad(xr, t[3], :up); m3add.call(xr)
        m2h(u[1], ur, xr, tag: 'm2:r1'); m2pad(xr, u[1], :h)
        m3v(xr, u[1], t[3], tag: 'm3:r1')
      end
      # d1: P4's pad (shared) tied to its d1 strip, Metal3 up to U2's d1 strip
      u2, g2l, g2r = @u[1]
      xd, _, yd = shared_pad2(@p4, 0, 'd1')
      m1v(sx(@p4, 'd1'), yd - sw, mid(@p4)); m1h(yd, sx(@p4, 'd1'), xd)
      via(xd, t[2])
      x2 = sx(u2, 'd1')
      xm3 = m3_slot([[xd - 3 * SITE_W, xd + 3 * SITE_W]], @m3 + [@u[2][2], @u[3][2]])
      m2h(t[2], xd, xm3, tag: 'm2:d1:lo')
      # U2's d1 on u1 only as far as a Metal3 column left of the VSW pin (its Metal2 M2.b clear
      # of a Via1 landing there), down to t4 and over to the column at xm3, down to t2
      m2e = R['V1_a'] / 2 + R['M2_c1']
      p3 = R['M3_a'] + R['M3_b']
      xc = Romux.snap(g2r - 2 * m2e - R['M2_b'], R['grid']) - R['grid']
      xc -= R['grid'] while xc > x2 && (@m3 + [xm3, @u[2][2], @u[3][2]]).any? { |o| (o - xc).abs < p3 - 1e-9 }
      raise "#{@name}: no Metal3 column for d1 left of the VSW pin" if xc < x2 + 2 * m2e - 1e-9
      m1v(x2, u[1], mid(u2)); via(x2, u[1]); m2h(u[1], x2, xc, tag: 'm2:d1')
      m3add.call(xc); m3v(xc, u[1], t[4], tag: 'm3:d1')
      m2h(t[4], xc, xm3, tag: 'm2:d1:mid')
      m3add.call(xm3); m3v(xm3, t[4], t[2], tag: 'm3:d1')
      # VBP: P4's VBP strip, U2's VBP strip, MC's pad (Via1 on the lower VBP track), MRL's pad
      xv0 = sx(@p4, 'VBP'); m1v(xv0, t[1], mid(@p4)); via(xv0, t[1])
      xv = m3_slot([[xv0 - 3 * SITE_W, xv0 + 3 * SITE_W]], @m3 + [@u[2][2], @u[3][2]])
      m2h(t[1], xv0, xv, tag: 'm2:VBP:lo'); m3add.call(xv)
      yv = T['bias_tracks']['VBP']
      pm = gate_pad(@mc, 0, Romux.snap((@mc.gates[0][1] + @mc.gates[0][2]) / 2, R['grid']), 'VBP')
      xm = Romux.snap((@mc.gates[0][1] + @mc.gates[0][2]) / 2, R['grid'])
      m1v(xm, yv.min, pm[1]); via(xm, yv.min)
      # U2's VBP strip by Via1 straight onto the upper VBP track (u2 stays free at the VSW pin)
      xu = sx(u2, 'VBP'); m1v(xu, yv.max, mid(u2)); via(xu, yv.max)
      ga, gb = @lr[:gate]
      xl = m3_slot([[ga, gb]], @m3)
      pl = gate_pad(@lr[:isl], 0, xl, 'VBP', yc: @lr[:pad_yc])
      m1v(xl, u[2], pl[1]); via(xl, u[2])
      m2pad(xl, u[2], :h)
      m3add.call(xl)
      bias_strap('VBP', xv, [t[1]], land: false)
      bias_strap('VBP', xl, [u[2]], land: false)
      # U2: rep pad and VSW pad (pin); ot on u0 to U3
      pr2 = gate_pad(u2, 0, g2l, 'rep')
      pv = gate_pad(u2, 1, g2r, 'VSW')
      m1v(g2r, u[3] - e1, pv[1]); pin('VSW', g2r, u[3] - e1, pv[1])
      u3, g3l, g3r = @u[2]
      a = strip_via(u2, 'ot', u[0]); b = strip_via(u3, 'ot', u[0]); m2h(u[0], a, b, tag: 'm2:ot')
      # rep on u3: U2's rep pad, U4's rep strip, MRL's drain
      u4, g4l, g4r = @u[3]
      m1v(g2l, u[3], pr2[0]); via(g2l, u[3])
      c = strip_via(u4, 'rep', u[3])
      xdr = @lr[:drain_x]; m1v(xdr, u[3], mid(@lr[:isl])); via(xdr, u[3])
      m2h(u[3], g2l, xdr, tag: 'm2:rep')
      # U3, U4 gates: VBN2 by Via1 onto its upper track copy, VBN1 by Via1 + Via2 onto a strap
      yb2 = T['bias_tracks']['VBN2'].max
      [[u3, g3l, g3r, 'MO'], [u4, g4l, g4r, 'MR']].each do |isl, gl, gr, pre|
        tg = pre == 'MR' ? ['tail:MR2', 'tail:MR1'] : [nil, nil]
        q2 = gate_pad(isl, 0, gl, 'VBN2', tag: tg[0])
        m1v(gl, q2[0], yb2); via(gl, yb2)
        q1 = gate_pad(isl, 1, gr, 'VBN1', tag: tg[1])
        m1v(gr, u[0], q1[1]); via(gr, u[0]); m2pad(gr, u[0], :down)
        m3add.call(gr)
        bias_strap('VBN1', gr, [u[0]], land: false)
      end
    end

    # both SLEEP gates of a two-gate L=short island: a pad column left of it, a poly bar over
    # both gates at the pad's height; returns the pad's Metal1 y range
    def two_pad(isl, g, net)
      py = gate_pad(isl, 0, g, net)
      _, a, b = isl.gates[1]
      yc = pad_y(isl)
      p = D['pad'] / 2
      ge = isl.kind == :n ? isl.y1 + R['Gat_c'] : isl.y0 - R['Gat_c']
      hbox('GatPoly', isl.half, a, ge, b, yc)
      hbox('GatPoly', isl.half, isl.gates[0][1], yc - p, b, yc + p)
      py
    end

    # both gates of a long two-gate island on one bar, the pad inside gate gi
    def shared_pad2(isl, gi, net)
      x = gate_col(isl, gi)
      py = gate_pad(isl, gi, x, net)
      o = 1 - gi
      _, a, b = isl.gates[o]
      p = D['pad'] / 2
      yc = pad_y(isl)
      ge = isl.kind == :n ? isl.y1 + R['Gat_c'] : isl.y0 - R['Gat_c']
      hbox('GatPoly', isl.half, a, ge, b, yc)
      hbox('GatPoly', isl.half, isl.gates[0][1], yc - p, isl.gates[1][2], yc + p)
      [x, py, yy(isl.half, yc)]
    end
  end

  CELLS << [SCLBias, 'romux_sclbias', []]
end
