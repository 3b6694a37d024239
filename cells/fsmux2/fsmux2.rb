# romux_fsmux2_<drive>: X = S ? A1 : A0, the aoimux2 topology with every transistor split in
# two series halves on one gate. Drawn by the aoimux2 generator (same placement and routing):
# each gate is a pair of gates with an uncontacted series node between, both on one pad.
#   A  N: VSS -sb-sb- n0 -A0-A0- y      P: p -sb-sb- VDD -A0-A0- p
#   B  N: y -A1-A1- n1 -S-S- VSS        P: y -A1-A1- p -S-S- y
#   select: VSS -S-S- sb / VDD -S-S- sb;  output: X -y-y- VSS / X -y-y- VDD
require_relative '../../layout/lib/romux_layout'

module Romux
  class AOIStackBase < DeviceCell
    # device names by role (fsmux2 subclasses this generator with its split devices)
        AOI_N = %w[MNA0 MNB0 MNA1 MNB1].freeze
    AOI_P = %w[MPA0 MPB0 MPA1 MPB1].freeze
    SEL = %w[MNS MPS].freeze
    OUT = %w[MNO MPO].freeze

    def initialize(*args)
      super
      single_finger!(self.class::OUT[0], 'output inverter')
    end

    def pins
      # A0, A1, S: gate-pad columns; X: output strip (upper half). Drawn in routing.
    end

    def devices
      d = @dv
      l = ->(m) { d[m][:l] }
      @an = [[['sb', l['MNB0']], ['A0', l['MNA0']]], ['VSS', 'n0', 'y']]
      @ap = [[['sb', l['MPB0']], ['A0', l['MPA0']]], ['p', 'VDD', 'p']]
      @bn = [[['A1', l['MNA1']], ['S', l['MNB1']]], ['y', 'n1', 'VSS']]
      @bp = [[['A1', l['MPA1']], ['S', l['MPB1']]], ['y', 'p', 'y']]
      @sn = [[['S', l['MNS']]], ['VSS', 'sb']]
      @sp = [[['S', l['MPS']]], ['VDD', 'sb']]
      @on = [[['y', l['MNO']]], ['X', 'VSS']]
      @op = [[['y', l['MPO']]], ['X', 'VDD']]
    end

    def placement
      d = @dv
      an, ap, sel, out = self.class::AOI_N, self.class::AOI_P, self.class::SEL, self.class::OUT
      wn = d[an[0]][:w]
      wp = d[ap[0]][:w]
      an.each { |m| raise "#{@name}: AOI N widths differ" unless d[m][:w] == wn }
      ap.each { |m| raise "#{@name}: AOI P widths differ" unless d[m][:w] == wp }
      @g0 = T['devices']['edge_margin']
      @na, @pa = pair(:lower, island_after(@g0), wn, wp, @an, @ap, 'A')
      @ga = pad_col_after(@na.x1)
      @gb = @ga + SITE_W
      @nb, @pb = pair(:lower, island_after(@gb), wn, wp, @bn, @bp, 'B')
      @gs = pad_col_after(@nb.x1)
      @ns, @ps = pair(:lower, island_after(@gs), d[sel[0]][:w], d[sel[1]][:w], @sn, @sp, 'S')
      @g3 = pad_col_after(@ns.x1)
      @no, @po = pair(:upper, island_after(@g3), d[out[0]][:w], d[out[1]][:w], @on, @op, 'O')
      self.width = @no.x1 + island_after(0)
    end

    # x of the i-th contacted strip of an island
    def si(isl, i)
      isl.strips[i][1]
    end

    # Via1 at y on the i-th strip of isl, its Metal1 stretched from the strip's middle (M1.d)
    def tap(isl, i, y)
      x = si(isl, i)
      m1v(x, y, yy(isl.half, (isl.y0 + isl.y1) / 2))
      via(x, y)
    end

    # pads at xp for every gate of isl on net (one Cont, the stubs overlap); its Metal1 y range
    def pads(isl, net, xp, yc: nil)
      r = nil
      isl.gates.each_with_index { |(g, _, _), gi| r = gate_pad(isl, gi, xp, net, yc: yc) if g == net }
      raise "#{@name}: no gate #{net}" unless r
      r
    end

    def routing
      t = ->(i) { track(:lower, i) }  # 0: 1.68 1: 2.10 2: 2.52 3: 2.94
      mid = ->(isl) { yy(isl.half, (isl.y0 + isl.y1) / 2) }
      [[@na, @pa], [@nb, @pb], [@ns, @ps], [@no, @po]].each do |n, p|
        n.gates.each_index { |gi| join_gate(n, p, gi) }
      end
      # rails
      m1v(si(@na, 0), 0.0, mid.call(@na))
      m1v(si(@nb, 2), 0.0, mid.call(@nb))
      to_rail(@pa, 'VDD')
      to_rail(@ns, 'VSS'); to_rail(@ps, 'VDD')
      to_rail(@no, 'VSS'); to_rail(@po, 'VDD')
      join_np(@ns, @ps, 'sb'); join_np(@no, @po, 'X')
      m1v(si(@nb, 0), mid.call(@nb), mid.call(@pb))            # y: B's N and P drains
      low = T['rails']['width'] / 2 + R['M1_b']
      # input pads (N side) and pins
      ya0 = pads(@na, 'A0', @ga)
      m1v(@ga, low, ya0[1]); pin('A0', @ga, low, ya0[1])
      ya1 = pads(@nb, 'A1', @gb)
      m1v(@gb, low, ya1[1]); pin('A1', @gb, low, ya1[1])
      ys = pads(@nb, 'S', @gs)
      pads(@ns, 'S', @gs, yc: pad_y(@nb))
      m1v(@gs, low, ys[1]); pin('S', @gs, low, ys[1])
      # sb: select inverter drain -> t1 -> pad column g0
      ysb = pads(@na, 'sb', @g0)
      m1v(@g0, ysb[0], t[1]); via(@g0, t[1])
      xsb = sx(@ns, 'sb')
      via(xsb, t[1])
      m2h(t[1], @g0, xsb, tag: 'm2:sb')
      # y: A's N drain up to t0 -> B's drains; B's P drains on t2 -> output inverter pad
      xya = si(@na, 2)
      m1v(xya, mid.call(@na), t[0]); via(xya, t[0])
      via(si(@nb, 0), t[0])
      m2h(t[0], xya, si(@nb, 0), tag: 'm2:y:a')
      tap(@pb, 0, t[2]); tap(@pb, 2, t[2])
      m2h(t[2], si(@pb, 0), @g3, tag: 'm2:y:b')
      yo = pads(@po, 'y', @g3)
      yv = (yo[0] + yo[1]) / 2
      m1v(@g3, yo[1] - min_m1_len, yo[1])
      via(@g3, yv, dir: :v)
      m2v(@g3, t[2], (yv / R['grid']).round * R['grid'], tag: 'm2:y:c')
      # p: the three P strips on t3
      [[@pa, 0], [@pa, 2], [@pb, 1]].each { |isl, i| tap(isl, i, t[3]) }
      m2h(t[3], si(@pa, 0), si(@pb, 1), tag: 'm2:p')
      # the series nodes' strips (contacted so N and P gates align): M1.d
      [@na, @nb].each { |n| m1v(si(n, 1), mid.call(n), mid.call(n)) }
      # X: output strip
      pin('X', sx(@no, 'X'), mid.call(@po), mid.call(@no))
    end
  end

end


module Romux
  class FSMux2 < AOIStackBase
    FAMILY = 'fsmux2'
    AOI_N = %w[MNA0a MNA0b MNB0a MNB0b MNA1a MNA1b MNB1a MNB1b].freeze
    AOI_P = %w[MPA0a MPA0b MPB0a MPB0b MPA1a MPA1b MPB1a MPB1b].freeze
    SEL = %w[MNSa MPSa].freeze
    OUT = %w[MNOa MPOa].freeze

    def devices
      d = @dv
      l = ->(m) { d[m][:l] }
      two = ->(net, a, b) { [[net, l[a]], [net, l[b]]] }
      %w[MNSa MNSb MPSa MPSb].each { |m| raise "#{@name}: select halves differ" unless d[m][:w] == d[m[0, 3] + 'a'][:w] }
      raise "#{@name}: output halves differ" unless d['MNOa'][:w] == d['MNOb'][:w] && d['MPOa'][:w] == d['MPOb'][:w]
      @an = [two.('sb', 'MNB0b', 'MNB0a') + two.('A0', 'MNA0b', 'MNA0a'), ['VSS', nil, 'n0', nil, 'y']]
      @ap = [two.('sb', 'MPB0a', 'MPB0b') + two.('A0', 'MPA0b', 'MPA0a'), ['p', nil, 'VDD', nil, 'p']]
      @bn = [two.('A1', 'MNA1a', 'MNA1b') + two.('S', 'MNB1a', 'MNB1b'), ['y', nil, 'n1', nil, 'VSS']]
      @bp = [two.('A1', 'MPA1a', 'MPA1b') + two.('S', 'MPB1b', 'MPB1a'), ['y', nil, 'p', nil, 'y']]
      @sn = [two.('S', 'MNSb', 'MNSa'), ['VSS', nil, 'sb']]
      @sp = [two.('S', 'MPSb', 'MPSa'), ['VDD', nil, 'sb']]
      @on = [two.('y', 'MNOa', 'MNOb'), ['X', nil, 'VSS']]
      @op = [two.('y', 'MPOa', 'MPOb'), ['X', nil, 'VDD']]
    end
  end

  CELLS << [FSMux2, 'romux_fsmux2_1', [1]]
end
