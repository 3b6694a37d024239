# romux_tgmux2_<drive>: X = S ? A1 : A0 with two CMOS transmission gates.
# Lower half: [INV A0 | TG0] [TG1 | INV A1] [INV S]; upper half: output inverter.
# Gate pads sit in pad columns on the 0.48 grid; Metal2 tracks (template metal2_tracks)
# join them; sb and S cross each other through two jog columns.
require_relative '../../layout/lib/romux_layout'

module Romux
  class TGMux2 < DeviceCell
    FAMILY = 'tgmux2'

    def pins
      # A0, A1, S: gate pads; X: output strip (upper half). Drawn in routing, labelled last.
    end

    def devices
      d = @dv
      l = ->(m) { d[m][:l] }
      @i1 = [[['A0', l['MNI0']], ['tg0', l['MNT0']]], ['VSS', 'a0b', 'm']]
      @i1p = [[['A0', l['MPI0']], ['tg0', l['MPT0']]], ['VDD', 'a0b', 'm']]
      @i2 = [[['tg1', l['MNT1']], ['A1', l['MNI1']]], ['m', 'a1b', 'VSS']]
      @i2p = [[['tg1', l['MPT1']], ['A1', l['MPI1']]], ['m', 'a1b', 'VDD']]
      @i3 = [[['S', l['MNS']]], ['sb', 'VSS']]
      @i3p = [[['S', l['MPS']]], ['sb', 'VDD']]
      # output inverter: ng_out fingers of W/ng each (one finger's height at every drive);
      # two or more fingers share drains: VSS X VSS [X VSS ...]
      @ng = d['MNO'][:ng]
      raise "#{@name}: N and P output fingers differ" unless d['MPO'][:ng] == @ng
      if @ng == 1
        @i4 = [[['m', l['MNO']]], ['X', 'VSS']]
        @i4p = [[['m', l['MPO']]], ['X', 'VDD']]
      else
        nd = (0..@ng).map { |i| i.even? ? 'VSS' : 'X' }
        @i4 = [[['m', l['MNO']]] * @ng, nd]
        @i4p = [[['m', l['MPO']]] * @ng, nd.map { |n| n == 'VSS' ? 'VDD' : n }]
      end
    end

    def placement
      d = @dv
      @g0 = T['devices']['edge_margin']
      @n1, @p1 = pair(:lower, island_after(@g0), d['MNI0'][:w], d['MPI0'][:w], @i1, @i1p, 'I1')
      @g1a = pad_col_after(@n1.x1)
      @g1j = @g1a + SITE_W
      @g1m = @g1j + 2 * SITE_W            # sb and S Metal2 stubs on one track must clear M2.b
      @g1k = @g1m + SITE_W
      @n2, @p2 = pair(:lower, island_after(@g1k), d['MNT1'][:w], d['MPT1'][:w], @i2, @i2p, 'I2')
      @g2 = pad_col_after(@n2.x1)
      @n3, @p3 = pair(:lower, island_after(@g2), d['MNS'][:w], d['MPS'][:w], @i3, @i3p, 'I3')
      @g3 = pad_col_after(@n3.x1)
      @n4, @p4 = pair(:upper, island_after(@g3), d['MNO'][:w] / @ng, d['MPO'][:w] / @ng, @i4, @i4p, 'I4')
      self.width = @n4.x1 + island_after(0)
    end

    # output inverter fingers: every rail strip to its rail, every X strip N to P, every gate
    # N to P; the gates joined by a GatPoly bar at the m pad's y (below the PMOS), the X strips
    # by a Metal1 bar just above the NMOS strips
    def output_stage
      n, p = @n4, @p4
      n.strips.each_with_index do |(net, x), i|
        if net == 'X'
          m1v(x, yy(n.half, (n.y0 + n.y1) / 2), yy(p.half, (p.y0 + p.y1) / 2))
        else
          m1v(x, yy(n.half, 0.0), yy(n.half, (n.y0 + n.y1) / 2))
          px = p.strips[i][1]
          m1v(px, MID, yy(p.half, (p.y0 + p.y1) / 2))
        end
      end
      n.gates.each_index { |gi| join_gate(n, p, gi) }
      return if @ng == 1
      pd = D['pad'] / 2
      yc = pad_y(p)
      hbox('GatPoly', p.half, p.gates.first[1], yc - pd, p.gates.last[2], yc + pd)
      xs = n.strips.select { |net, _| net == 'X' }.map(&:last)
      return if xs.size < 2
      # Metal1 bar: M1.b above the NMOS strips' Metal1 (contacts top + M1.c1)
      top = n.y1 - (n.y1 - n.y0 - strip_span(n)) / 2 + R['M1_c1']
      m1h(yy(n.half, top + R['M1_b'] + D['strip_w'] / 2), xs.min - D['strip_w'] / 2, xs.max + D['strip_w'] / 2)
    end

    # Cont column span of an island's strips (as contacts() draws them)
    def strip_span(isl)
      pitch = R['Cnt_a'] + R['Cnt_b']
      k = ((isl.y1 - isl.y0 - 2 * R['Cnt_c'] + R['Cnt_b']) / pitch + 1e-9).floor
      k * R['Cnt_a'] + (k - 1) * R['Cnt_b']
    end

    def routing
      lo = :lower
      t = ->(i) { track(lo, i) }   # 0: 1.68 1: 2.10 2: 2.52 3: 2.94
      # supplies and N-P joins
      [[@n1, @p1], [@n2, @p2], [@n3, @p3]].each do |n, p|
        to_rail(n, 'VSS')
        to_rail(p, 'VDD')
      end
      join_np(@n1, @p1, 'a0b'); join_np(@n1, @p1, 'm')
      join_np(@n2, @p2, 'm'); join_np(@n2, @p2, 'a1b')
      join_np(@n3, @p3, 'sb')
      join_gate(@n1, @p1, 0); join_gate(@n2, @p2, 1); join_gate(@n3, @p3, 0)
      output_stage
      # A0: shared gate, pad left, pin column g0 (pad Metal1 stretched down)
      ya = gate_pad(@n1, 0, @g0, 'A0')
      low = T['rails']['width'] / 2 + R['M1_b']
      m1v(@g0, low, ya[1])
      pin('A0', @g0, low, ya[1])
      # TG0: N gate sb, P gate S, pads in g1a
      sb1 = gate_pad(@n1, 1, @g1a, 'sb')
      s1 = gate_pad(@p1, 1, @g1a, 'S')
      m1v(@g1a, sb1[0], t[0]); via(@g1a, t[0])
      m1v(@g1a, s1[0], t[3]); via(@g1a, t[3])
      # TG1: N gate S, P gate sb, pads in g1k
      s2 = gate_pad(@n2, 0, @g1k, 'S')
      sb2 = gate_pad(@p2, 0, @g1k, 'sb')
      m1v(@g1k, s2[0], t[0]); via(@g1k, t[0])
      m1v(@g1k, sb2[0], t[2]); via(@g1k, t[2])
      # sb: g1a(t0) -> g1j jog -> t2 -> g1k and the select inverter output
      m2h(t[0], @g1a, @g1j, tag: 'm2:sb:a')
      via(@g1j, t[0]); m1v(@g1j, t[0], t[2]); via(@g1j, t[2])
      m2h(t[2], @g1j, sx(@n3, 'sb'), tag: 'm2:sb:b')
      via(sx(@n3, 'sb'), t[2])
      # S: g1a(t3) -> g1m jog -> t0 -> g1k; pin S and the select inverter gate in g2
      m2h(t[3], @g1a, @g2, tag: 'm2:S:a')
      via(@g1m, t[3]); m1v(@g1m, t[0], t[3]); via(@g1m, t[0])
      m2h(t[0], @g1m, @g1k, tag: 'm2:S:b')
      ys = gate_pad(@p3, 0, @g2, 'S')
      top = MID - T['rails']['width'] / 2 - R['M1_b']
      m1v(@g2, ys[0], top); via(@g2, t[3])
      pin('S', @g2, ys[0], top)
      # A1: pad right of island 2, in g2 below the S pad
      y1 = gate_pad(@n2, 1, @g2, 'A1')
      m1v(@g2, low, y1[1])
      pin('A1', @g2, low, y1[1])
      # m: both TG outputs -> output inverter gate (upper half) on Metal2
      via(sx(@n1, 'm'), t[1]); via(sx(@n2, 'm'), t[1])
      m2h(t[1], sx(@n1, 'm'), @g3, tag: 'm2:m')
      ym = gate_pad(@p4, 0, @g3, 'm')
      yv = (ym[0] + ym[1]) / 2
      m1v(@g3, ym[1] - min_m1_len, ym[1])
      via(@g3, yv, dir: :v)
      m2v(@g3, t[1], (yv / R['grid']).round * R['grid'])
      # X: output strip
      xx = sx(@n4, 'X')
      pin('X', xx, yy(:upper, (@p4.y0 + @p4.y1) / 2), yy(:upper, (@n4.y0 + @n4.y1) / 2))
    end
  end

  CELLS << [TGMux2, 'romux_tgmux2_1', [1]]
  CELLS << [TGMux2, 'romux_tgmux2_2', [2]]
  CELLS << [TGMux2, 'romux_tgmux2_4', [4]]
end
