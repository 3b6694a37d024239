# romux_sclmux2: STSCL X = S ? A1 : A0.
# Lower half: the two drain-tied loads, each alone in its NWell (template nwell.load_*) with an
# ntap under its drain strip (tagged tie:MLN / tie:MLP); the well band holds nothing else, so
# no VDD well and no ntap under VDD. Upper half (PWell): one NMOS row
#   [pad A0_P | D0: X_N A0_P c0 A0_N X_P | pad A0_N] [pad A1_N | D1: X_P A1_N c1 A1_P X_N | pad A1_P]
#   [SEL: c0 S_N t S_P c1, pads inside the long gates] [pad VBN2 | TAIL: t VBN2 . VBN1 VSS]
# with all pads on the inner side; strips reach the upper Metal2 tracks, X_P and X_N cross the
# VDD rail on Metal2 down to the load drains. Bias tracks (template bias_tracks) run full width
# in both halves and are joined by Metal3 straps; the tail gates take VBN1/VBN2 from the straps
# by a Via2 on an internal track, the load gates VBP by a Via1 on the lower VBP track.
# omit=tail:MT2 (or tail:MT1) removes that tail device's gate: a bypassed tail device.
require_relative '../../layout/lib/romux_layout'

module Romux
  class SCLMux2 < DeviceCell
    FAMILY = 'sclmux2'

    def rails
      scl_rails
    end

    def devices
      l = ->(m) { @dv[m][:l] }
      @d0 = [[['A0_P', l['MD0P']], ['A0_N', l['MD0N']]], ['X_N', 'c0', 'X_P']]
      @d1 = [[['A1_N', l['MD1N']], ['A1_P', l['MD1P']]], ['X_P', 'c1', 'X_N']]
      @sl = [[['S_N', l['MSN']], ['S_P', l['MSP']]], ['c0', 't', 'c1']]
      @tl = [[['VBN2', l['MT2']], ['VBN1', l['MT1']]], ['t', nil, 'VSS']]
    end

    def placement
      d = @dv
      up = :upper
      @g0 = T['devices']['edge_margin']
      @nd0 = island(:n, up, island_after(@g0), d['MD0P'][:w], *@d0, name: 'D0')
      @gr0 = pad_col_after(@nd0.x1)
      @gl1 = @gr0 + SITE_W
      @nd1 = island(:n, up, island_after(@gl1), d['MD1P'][:w], *@d1, name: 'D1')
      @gr1 = pad_col_after(@nd1.x1)
      @ns = island(:n, up, island_after(@gr1), d['MSP'][:w], *@sl, name: 'SEL')
      @gt = pad_col_after(@ns.x1)
      @nt = island(:n, up, island_after(@gt), d['MT2'][:w], *@tl, name: 'TAIL',
                   gate_tags: ['tail:MT2', 'tail:MT1'])
      self.width = @nt.x1 + island_after(0)
      # the load wells, centred in the cell, keep-outs from both side edges
      nw = T['nwell']
      need = 2 * nw['load_keepout'] + 2 * nw['load_width'] + nw['load_spacing']
      raise "#{@name}: #{width} um too narrow for the load wells (#{need})" if width < need - 1e-9
      wl = Romux.snap(nw['load_keepout'] + (width - need) / 2, R['grid'])
      lg = ->(m) { [['VBP', d[m][:l]]] }
      @ln = drain_tied_load(wl, d['MLN'][:w], lg['MLN'], 'X_N', 'MLN')
      @lp = drain_tied_load(wl + nw['load_width'] + nw['load_spacing'], d['MLP'][:w], lg['MLP'], 'X_P', 'MLP')
    end

    def mid(isl)
      yy(isl.half, (isl.y0 + isl.y1) / 2)
    end

    # Metal1 from a strip down (toward the VDD line) to an upper track, and a via there
    def strip_via(isl, net, y)
      x = sx(isl, net)
      m1v(x, y, mid(isl))
      via(x, y)
      x
    end

    # a grid column inside a long gate whose pad Metal1 clears both strips
    def gate_col(isl, gi)
      _, a, b = isl.gates[gi]
      off = pad_clear_x + R['Cnt_c'] - R['Cnt_f']     # as a pad column beside an island
      x = Romux.snap(a + off)
      raise "#{@name}: gate #{gi} of #{isl.strips.inspect} too short for a grid pad" if x > b - off + 1e-9
      x
    end

    def routing
      u = ->(i) { track(:upper, i) }   # 0: 5.88 1: 5.46 2: 5.04 3: 4.62
      t = ->(i) { track(:lower, i) }   # 0: 1.68 1: 2.10 2: 2.52 3: 2.94
      low = MID + T['rails']['width'] / 2 + R['M1_b']   # upper-half pin bottom
      to_rail(@nt, 'VSS')
      # inputs: pads on the inner side, pins down to the VDD-rail clearance
      [[@nd0, 0, @g0, 'A0_P'], [@nd0, 1, @gr0, 'A0_N'], [@nd1, 0, @gl1, 'A1_N'], [@nd1, 1, @gr1, 'A1_P'],
       [@ns, 0, gate_col(@ns, 0), 'S_N'], [@ns, 1, gate_col(@ns, 1), 'S_P']].each do |isl, gi, x, net|
        py = gate_pad(isl, gi, x, net)
        m1v(x, low, py[1])
        pin(net, x, low, py[1])
      end
      # data pairs, select pair, tail on the upper tracks
      xn0 = strip_via(@nd0, 'X_N', u[1]); xn1 = strip_via(@nd1, 'X_N', u[1])
      m2h(u[1], xn0, xn1, tag: 'm2:X_N')
      xp0 = strip_via(@nd0, 'X_P', u[2]); xp1 = strip_via(@nd1, 'X_P', u[2])
      m2h(u[2], xp0, xp1, tag: 'm2:X_P')
      a = strip_via(@nd0, 'c0', u[0]); b = strip_via(@ns, 'c0', u[0])
      m2h(u[0], a, b, tag: 'm2:c0')
      a = strip_via(@nd1, 'c1', u[3]); b = strip_via(@ns, 'c1', u[3])
      m2h(u[3], a, b, tag: 'm2:c1')
      a = strip_via(@ns, 't', u[1]); b = strip_via(@nt, 't', u[1])
      m2h(u[1], a, b, tag: 'm2:t')
      pin('X_N', xn0, u[1], mid(@nd0))
      pin('X_P', xp0, u[2], mid(@nd0))
      # outputs down to the load drains (X_N on t2, X_P on t3), across the VDD rail on Metal2
      xdn = sx(@ln, 'X_N'); xdp = sx(@lp, 'X_P')
      m2v_between(xn0, t[2], u[1], tag: 'm2:X_N:down'); m2h(t[2], xn0, xdn); via(xdn, t[2])
      m2v_between(xp0, t[3], u[2], tag: 'm2:X_P:down'); m2h(t[3], xp0, xdp); via(xdp, t[3])
      # VBP: load gate pads to the lower VBP track by Via1
      vbp = T['bias_tracks']['VBP'].min
      [@ln, @lp].each do |l|
        _, ga, gb = l.gates[0]
        xg = Romux.snap((ga + gb) / 2, R['grid'])
        py = gate_pad(l, 0, xg, 'VBP')
        m1v(xg, vbp, py[1])
        via(xg, vbp)
      end
      # tail gates: pads to an internal track, Via1 + Via2 onto their bias straps
      xv1 = sx(@nt, 'VSS')
      p2 = gate_pad(@nt, 0, @gt, 'VBN2', tag: 'tail:MT2')
      p1 = gate_pad(@nt, 1, xv1, 'VBN1', tag: 'tail:MT1')
      [[@gt, p2, 'VBN2'], [xv1, p1, 'VBN1']].each do |x, py, net|
        m1v(x, u[2], py[1])
        via(x, u[2])
        bias_strap(net, x, [u[2]])
      end
      bias_strap('VBP', Romux.snap((@gt + xv1) / 2, R['grid']))
    end
  end

  CELLS << [SCLMux2, 'romux_sclmux2', []]
end
