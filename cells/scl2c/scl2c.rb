# romux_scl2c: STSCL A -> CMOS X. No drain-tied load (every PMOS is on VDD), so the lower
# half is a CMOS row in a VDD NWell that stops above the VDD rail's ntap (the upper half's NMOS
# pair needs NW.d from it); the upper half holds the STSCL part.
# Lower half: [A: PMOS d1 VDD o (MM1, MM1O) over NMOS n2 VSS o (MN2D, MN2O)] [B: PMOS d2 VDD
#   n2 (MM2, MM2O)] [pad o | C: MN1/MP1] [pad ob | D: MN2/MP2, X strip on the pin grid]; each
#   island's two gates share one poly bar and one pad.
# Upper half: [pad A_P | pair: d1 A_P t A_N d2 | pad A_N] [pad VBN2 | TAIL | pad VBN1]
#   [pad SLEEP | MSL: o VSS]; d1, d2 and o reach the lower half on Metal3.
require_relative '../../layout/lib/romux_layout'

module Romux
  class SCL2C < DeviceCell
    FAMILY = 'scl2c'

    # the VDD band's well and implant at the side edges, mirrored into the upper half
    def edge_mirror_layers
      %w[NWell pSD]
    end

    def rails
      scl_rails
      nw = T['nwell']
      th = T['taps']['height'] / 2
      pe = T['taps']['psd_enclosure']
      w = @width
      box('Activ', 0, MID - th, w, MID + th, tag: 'ntap')
      tap_conts(MID, 'VDD')
      box('NWell', -nw['x_overhang'], nw['y0'], w + nw['x_overhang'], MID + th + R['NW_e'], tag: 'nwell:VDD')
      hbox('pSD', :lower, -nw['psd_x_overhang'], nw['y0'], w + nw['psd_x_overhang'], MID - th - pe)
    end

    def devices
      @dv.each_key { |m| single_finger!(m, m) }
      l = ->(m) { @dv[m][:l] }
      same = ->(a, b) { raise "#{@name}: #{a} and #{b} must match in W and L" unless @dv[a][:w] == @dv[b][:w] && @dv[a][:l] == @dv[b][:l] }
      same['MM1', 'MM1O']; same['MM2', 'MM2O']; same['MN2D', 'MN2O']
      raise "#{@name}: MN1/MP1 gate lengths differ" unless l['MN1'] == l['MP1']
      raise "#{@name}: MN2/MP2 gate lengths differ" unless l['MN2'] == l['MP2']
    end

    def placement
      d = @dv
      lo = :lower
      x = island_after(0)
      @pa = island(:p, lo, x, d['MM1'][:w], [['d1', d['MM1'][:l]], ['d1', d['MM1O'][:l]]], ['d1', 'VDD', 'o'], name: 'PA')
      @na = island(:n, lo, x, d['MN2D'][:w], [['n2', d['MN2D'][:l]], ['n2', d['MN2O'][:l]]], ['n2', 'VSS', 'o'], name: 'NA')
      raise "#{@name}: MM1 and MN2D must be equally long" unless (@pa.x1 - @na.x1).abs < 1e-6
      x = island_after(pad_col_after(@pa.x1))
      @pb = island(:p, lo, x, d['MM2'][:w], [['d2', d['MM2'][:l]], ['d2', d['MM2O'][:l]]], ['d2', 'VDD', 'n2'], name: 'PB')
      @gc = pad_col_after(@pb.x1)
      x = island_after(@gc)
      @nc, @pc = pair(lo, x, d['MN1'][:w], d['MP1'][:w], [[['o', d['MN1'][:l]]], ['VSS', 'ob']],
                      [[['o', d['MP1'][:l]]], ['VDD', 'ob']], 'C')
      @gd = pad_col_after(@nc.x1)
      xo = Romux.snap(island_after(@gd) + Cell.island_w([['ob', d['MN2'][:l]]], ['VSS', 'X']) - R['Cnt_c'] - R['Cnt_a'] / 2)
      x = xo - Cell.island_w([['ob', d['MN2'][:l]]], ['VSS', 'X']) + R['Cnt_c'] + R['Cnt_a'] / 2
      @nd, @pd = pair(lo, x, d['MN2'][:w], d['MP2'][:w], [[['ob', d['MN2'][:l]]], ['VSS', 'X']],
                      [[['ob', d['MP2'][:l]]], ['VDD', 'X']], 'D')
      # upper half
      up = :upper
      @g0 = D['edge_margin']
      @nq = island(:n, up, island_after(@g0), d['MQP'][:w], [['A_P', d['MQP'][:l]], ['A_N', d['MQN'][:l]]], ['d1', 't', 'd2'], name: 'Q')
      @gr = pad_col_after(@nq.x1) + SITE_W   # a site off the pair: d2's Metal2 clears A_N's landings
      @gt = @gr + SITE_W
      tw = [d['MT2'][:w], d['MT1'][:w]].max
      @nt = island(:n, up, island_after(@gt), tw, [['VBN2', d['MT2'][:l]], ['VBN1', d['MT1'][:l]]], ['t', nil, 'VSS'],
                   ws: [d['MT2'][:w], d['MT1'][:w]], name: 'TAIL', gate_tags: ['tail:MT2', 'tail:MT1'])
      @gtr = pad_col_after(@nt.x1)
      @gs = @gtr + SITE_W
      @ns = island(:n, up, island_after(@gs), d['MSL'][:w], [['SLEEP', d['MSL'][:l]]], ['o', 'VSS'], name: 'SL')
      self.width = [@nd.x1 + island_after(0), @ns.x1 + island_after(0)].max
    end

    # both gates of a two-gate island on one poly bar and one pad inside gate gi
    def shared_pad(isl, gi, net)
      x = gate_col(isl, gi)
      py = gate_pad(isl, gi, x, net)
      o = 1 - gi
      _, a, b = isl.gates[o]
      p = D['pad'] / 2
      yc = pad_y(isl)
      ge = isl.kind == :n ? isl.y1 + R['Gat_c'] : isl.y0 - R['Gat_c']
      hbox('GatPoly', isl.half, a, ge, b, yc)
      _, a0, = isl.gates[0]
      _, _, b1 = isl.gates[1]
      hbox('GatPoly', isl.half, a0, yc - p, b1, yc + p)
      [x, py, yy(isl.half, yc)]
    end

    def routing
      u = ->(i) { track(:upper, i) }
      t = ->(i) { track(:lower, i) }
      e1 = R['V1_a'] / 2 + R['V1_c1']
      lo = :lower
      [@na, @nc, @nd].each { |i| to_rail(i, 'VSS') }
      [@pa, @pb, @pc, @pd].each { |i| to_rail(i, 'VDD') }
      to_rail(@nt, 'VSS'); to_rail(@ns, 'VSS')
      join_np(@na, @pa, 'o'); join_np(@nc, @pc, 'ob'); join_np(@nd, @pd, 'X')
      join_gate(@nc, @pc, 0); join_gate(@nd, @pd, 0)
      # d1: PA's pad (gate 0) tied to its d1 strip; Via1+Via2 on the pad, Metal3 up to the pair
      xa, _, yc = shared_pad(@pa, 0, 'd1')
      m1v(sx(@pa, 'd1'), yc - D['strip_w'] / 2, mid(@pa)); m1h(yc, sx(@pa, 'd1'), xa)
      via(xa, t[2]); m2pad(xa, t[2], :h)
      # n2: NA's pad (gate 1) tied to its n2 strip, t1 to PB's n2 strip
      xn, _, yn = shared_pad(@na, 1, 'n2')
      m1v(sx(@na, 'n2'), mid(@na), yn + D['strip_w'] / 2); m1h(yn, sx(@na, 'n2'), xn)
      m1v(xn, yn, t[1]); via(xn, t[1])
      b = sx(@pb, 'n2'); m1v(b, t[1], mid(@pb)); via(b, t[1])
      m2h(t[1], xn, b, tag: 'm2:n2')
      # d2: PB's pad (gate 0) tied to its d2 strip; t2 to a Metal3 column at the pair's d2
      xb2, _, yc2 = shared_pad(@pb, 0, 'd2')
      m1v(sx(@pb, 'd2'), yc2 - D['strip_w'] / 2, mid(@pb)); m1h(yc2, sx(@pb, 'd2'), xb2)
      via(xb2, t[2])
      xq1 = sx(@nq, 'd1'); xq2 = sx(@nq, 'd2')
      m2h(t[2], xq2, xb2, tag: 'm2:d2')
      # pair strips: d1, d2 on u1, Metal3 down; d1's landing away from VDD (clear of A_P's u2
      # landing; the t wire on u0 starts right of it), d2's toward VDD (under the t wire)
      [[xq1, xa, 'd1'], [xq2, xq2, 'd2']].each do |xq, xl, net|
        m1v(xq, u[1], mid(@nq)); via(xq, u[1]); m2pad(xq, u[1], net == 'd1' ? :up : :down)
        raise "#{@name}: #{net} Metal3 columns differ" unless (xq - xl).abs < 1e-6
        m3v(xq, u[1], t[2], tag: "m3:#{net}")
      end
      # o: NA/PA's o strip, C's gate pad, MSL's o strip (upper, Metal3 down) on t0
      xo = sx(@na, 'o'); via(xo, t[0])
      pc = gate_pad(@nc, 0, @gc, 'o'); m1v(@gc, pc[0], t[0]); via(@gc, t[0])
      xs = sx(@ns, 'o'); m1v(xs, u[0], mid(@ns)); via(xs, u[0]); m2pad(xs, u[0], :down)
      m3v(xs, u[0], t[0], tag: 'm3:o')
      m2h(t[0], xo, [@gc, xs].max, tag: 'm2:o')
      # ob: C's ob strip to D's pad on Metal1 at the pad's height
      pd = gate_pad(@nd, 0, @gd, 'ob')
      yob = (pd[0] + pd[1]) / 2
      m1h(yob, sx(@nc, 'ob'), @gd)
      # X: the joined strip is the pin (on the grid), over t0..t2
      xx = sx(@nd, 'X')
      pin('X', xx, t[0] - e1, t[2] + e1)
      # inputs (upper): A_P, A_N, SLEEP pads, pins over u1, u2
      # A_P, A_N and SLEEP reach u3 too (a second Metal2 track a router can land on); A_N's pad
      # sits a site right of the pair, clear of the d2 column's Metal2
      [[@nq, 0, @g0, 'A_P', 3], [@nq, 1, @gr, 'A_N', 3], [@ns, 0, @gs, 'SLEEP', 3]].each do |isl, gi, x, net, k|
        ulo = u[k] - e1
        py = gate_pad(isl, gi, x, net)
        m1v(x, ulo, py[1]); pin(net, x, ulo, py[1])
      end
      # t: pair to tail on u0
      a = strip_via(@nq, 't', u[0]); b = strip_via(@nt, 't', u[0])
      m2h(u[0], a, b, tag: 'm2:t')
      # tail gates as in romux_sclmux2; VBP only joins its track copies
      tail_gates(u[0])
      used = [xq1, xq2, xs, @gt, @gtr]
      xv = m3_slot([[SITE_W, @width - SITE_W]], used)   # clear of a neighbour's columns
      bias_strap('VBP', xv)
    end
  end

  CELLS << [SCL2C, 'romux_scl2c', []]
end
