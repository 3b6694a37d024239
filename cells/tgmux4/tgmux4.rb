# romux_tgmux4_<drive>: X = A[S1 S0], a two-level transmission-gate tree on locally inverted data.
#
# Both halves carry one first-level group: two data inverters sharing diffusion with their two
# TGs (N row: VSS -A- ab -s0b- mm -S0- bb -B- VSS, one diffusion; P row: the TG pair mirrored,
# bb -s0b- mm -S0- ab, so both TG gates are single polys from N to P), and a select inverter
# sharing the group's VSS strip. Lower half: group A0/A1 (-> m01), the S1 inverter and the
# second-level TG pair (m01/m23 -> m); upper half: group A2/A3 (-> m23), the S0 inverter and the
# output inverter (m -> X, ng_out fingers, X VSS X ..., X on the pin grid). 13 sites for both
# drives.
#
# The second-level pair has its gates as single polys from N to P (g5 S1, g6 s1b), so the P row
# holds its outer strips swapped: N m23 -S1- m -s1b- m01, P m01 -S1- m -s1b- m23. S1 reaches g5 on
# a poly bar Gat.d above the NMOS rows from the S1 inverter's gate; s1b reaches a pad on g6 (right
# of the m strip, Metal1 grown to M1.d) on Metal2 along track 2 from the inverter's output strip.
# The m strips join on Metal1; m01 and m23 reach their N strips by Via1/Via2 stacks on track 0
# and their P strips by stacks on track 3 (each stack's Metal2 a bar of M2.d).
#
# The rail bands (tech/template.yaml rail_bands) hold no Metal2..5 and no Via1..4: the four nets
# that join the halves cross the VDD line in GatPoly, each registered with vdd_cross so the ntap
# is cut around it.
#  - S0, s0b: the two groups share their x plan; their TG gate columns run on from one PMOS row
#    through the other. s0b's column steps aside between each PMOS row and the ntap, so the ntap
#    pieces between the cuts keep Act.d.
#  - m23: a GatPoly wire in the groups' PMOS break between the TG pair and the B inverter (the
#    break holds it at Gat.d from both islands; it steps aside at the ntap as s0b does), on a
#    contacted pad in each half: in the upper half on a Metal1 bar from the mm strip, in the lower
#    half on a Via1/Via2 stack (track 0) and Metal3 along track 0 to the pair's N m23 strip, up at
#    the m strip to track 3 and along it to the P m23 strip.
#  - m: a GatPoly column in the break right of the select inverters, Gat.d from the S1 inverter
#    and the pair (lower) and from the S0 inverter and the output inverter (upper). In the lower
#    half it ends on a contacted pad beside the S1 inverter's output strip (M1.b), under the pair's
#    PMOS (Cnt.e), whose Metal1 bar runs right under the m01/m23 strips (clear of their track-0
#    and PMOS landings) to the m strip; in the upper half it meets the poly bar that joins the
#    output gates.
# Metal2 crosses the group's mirrored TG strips (ab, bb) over the PMOS rows (lower: ab on track 2,
# bb on track 3; upper: swapped, so the bb landing clears the m23 bar); the lower group's m01
# leaves on Metal2 (track 1, then track 2) and goes on in Metal3: from its end (before the S1
# pin's column, which keeps its Metal2 escape upward, and the s1b via) up to track 3 and the pair's P m01 strip, and from the mm via down below track 0's Metal3
# and along to the pair's N m01 strip (the Metal2 and the Metal3 all tagged wire:m01). In the
# upper half Metal3 joins the S0 pin to the S0 TG pad and the S0 inverter's output to the s0b TG
# pad. Metal2 and Metal3 stay inside the halves, clear of the rail bands; the A1 and S1 pins keep
# tracks 0 and 1 free of the cell's Metal2. Every distance is derived from tech/template.yaml
# (layout/lib/romux_compact_mux4.rb).
require_relative '../../layout/lib/romux_layout'
require_relative '../../layout/lib/romux_compact_mux4'

module Romux
  class TGMux4 < DeviceCell
    FAMILY = 'tgmux4'
    C = Compact
    ROW_N = %w[MNI0 MNI1 MNI2 MNI3 MNS0 MNS1 MNT0 MNT1 MNT2 MNT3 MNU0 MNU1].freeze
    ROW_P = %w[MPI0 MPI1 MPI2 MPI3 MPS0 MPS1 MPT0 MPT1 MPT2 MPT3 MPU0 MPU1].freeze

    def devices
      d = @dv
      # one row island holds all of a row's devices: one width, one length
      @wn = d[ROW_N[0]][:w]
      @wp = d[ROW_P[0]][:w]
      @l = d[ROW_N[0]][:l]
      (ROW_N + ROW_P).each do |m|
        raise "#{@name}: #{m} is not a single finger" unless d[m][:ng] == 1
        raise "#{@name}: #{m} length differs from the row" unless (d[m][:l] - @l).abs < 1e-9
      end
      ROW_N.each { |m| raise "#{@name}: #{m} width differs from the NMOS row" unless (d[m][:w] - @wn).abs < 1e-9 }
      ROW_P.each { |m| raise "#{@name}: #{m} width differs from the PMOS row" unless (d[m][:w] - @wp).abs < 1e-9 }
      @ng = d['MNO'][:ng]
      raise "#{@name}: N and P output fingers differ" unless d['MPO'][:ng] == @ng
      @lo_ = d['MNO'][:l]
      @wno = d['MNO'][:w] / @ng
      @wpo = d['MPO'][:w] / @ng
      tr = T['metal2_tracks']['lower']
      @t = tr            # half-local track y: 0 1.68 1 2.10 2 2.52 3 2.94 (4 3.36 lies in the rail band: unused)
    end

    # x plan of one group (same in both halves up to the select slot); slot: pin sites past B's pin,
    # nil: no select inverter (the group ends with the VSS strip it would share, clear of B's pad)
    def group_x(slot)
      gs = C.gs(@l)
      g = {}
      k = 1
      loop do
        g[:pa] = k * SITE_W
        g[:g0] = g[:pa] + C.pj - gs
        break if g[:g0] - gs - C.edge >= R['Act_b'] / 2 - 1e-9
        k += 1
      end
      g[:ab] = g[:g0] + gs                 # A inverter output: N contact, P strip, M1 join
      g[:pl] = g[:ab] + C.brk              # TG P left strip (bb)
      g[:g1] = g[:pl] + gs                 # s0b
      g[:mm] = g[:g1] + gs                 # TG output
      g[:g2] = g[:mm] + gs                 # S0
      g[:pr] = g[:g2] + gs                 # TG P right strip (ab)
      # m23's GatPoly crossing of the VDD line, in the P2|P3 break: Gat.d from both PMOS islands
      g[:xc] = g[:pr] + C.edge + R['Gat_d'] + @l / 2
      g[:bb] = g[:xc] + @l / 2 + R['Gat_d'] + C.edge   # B inverter output
      raise "#{@name}: P2|P3 break below Act.b" if g[:bb] - g[:pr] < C.brk - 1e-9
      g[:g3] = g[:bb] + gs                 # B
      g[:pb] = C.grid_up(g[:bb] + C.pj, SITE_W)
      if slot.nil?
        g[:vss] = [g[:g3] + gs, g[:pb] + C.pj].max
        g[:end] = g[:vss] + C.edge
        return g
      end
      g[:ps] = g[:pb] + slot * SITE_W      # select inverter pin
      g[:g4] = [g[:pb] + C.pp(@l), g[:ps] + C.pj - gs, g[:g3] + 2 * gs].max
      g[:vss] = (g[:g3] + g[:g4]) / 2
      g[:s] = g[:g4] + gs                  # select inverter output
      g[:end] = g[:s] + C.edge
      g
    end

    # draw one group's islands; n: net names of the half
    def group(half, x, n)
      gs = C.gs(@l)
      l = @l
      e = C.edge
      sel = n[:sel] ? [[n[:sel], x[:g4], l]] : []
      gates = [[n[:a], x[:g0], l], ['s0b', x[:g1], l], ['S0', x[:g2], l], [n[:b], x[:g3], l]] + sel
      sb = n[:sel] ? [[n[:sb], x[:s]]] : []
      nrow = row_island(:n, half, @wn, x[:g0] - gs - e, x[:end], gates,
                        [['VSS', x[:g0] - gs], [n[:ab], x[:ab]], [n[:mm], x[:mm]], [n[:bb], x[:bb]],
                         ['VSS', x[:vss]]] + sb, name: "#{n[:tag]}N")
      p1 = row_island(:p, half, @wp, x[:g0] - gs - e, x[:ab] + e, [[n[:a], x[:g0], l]],
                      [['VDD', x[:g0] - gs], [n[:ab], x[:ab]]], name: "#{n[:tag]}P1")
      p2 = row_island(:p, half, @wp, x[:pl] - e, x[:pr] + e, [['s0b', x[:g1], l], ['S0', x[:g2], l]],
                      [[n[:bb], x[:pl]], [n[:mm], x[:mm]], [n[:ab], x[:pr]]], name: "#{n[:tag]}P2")
      p3 = row_island(:p, half, @wp, x[:bb] - e, x[:end], [[n[:b], x[:g3], l]] + sel,
                      [[n[:bb], x[:bb]], ['VDD', x[:vss]]] + sb, name: "#{n[:tag]}P3")
      # every group gate is one poly from the NMOS to the PMOS row
      nrow.gates.each { |_, a, b| poly(half, a, nrow.y1, b, p1.y0) }
      { n: nrow, p1: p1, p2: p2, p3: p3 }
    end

    def placement
      @xl = group_x(1)           # lower: S1 inverter one site past A1's pin
      @xu = group_x(1)           # upper: S0 inverter one site past A3's pin
      @gl = group(:lower, @xl, { a: 'A0', b: 'A1', ab: 'a0b', bb: 'a1b', mm: 'm01', sel: 'S1', sb: 's1b', tag: 'GA' })
      @gu = group(:upper, @xu, { a: 'A2', b: 'A3', ab: 'a2b', bb: 'a3b', mm: 'm23', sel: 'S0', sb: 's0b', tag: 'GB' })
      # second level (lower): N m01 -s1b- m -S1- m23, P m01 -S1- m -s1b- m23
      lx = level_x(@xl)
      @c2, @xL, @g5, @xM, @g6, @xR = lx.values_at(:c, :xL, :g5, :xM, :g6, :xR)
      # second level, gates as single polys from N to P (g5 S1, g6 s1b): N m23 -S1- m -s1b- m01,
      # P m01 -S1- m -s1b- m23
      @n2, @p2 = level(:lower, lx, %w[m23 m m01], %w[m01 m m23], %w[S1 s1b], 'L2')
      output_islands
      crossing_plan
      # where each crossing passes the ntap (S0 and m straight on, s0b and m23 stepped aside so
      # the ntap pieces between keep Act.d)
      @nx = { s0b: @xl[:g2] - @dx, S0: @xl[:g2], m23: @xl[:g2] + @dx, m: @c2 }
      raise "#{@name}: m23 crossing meets the B inverter's gate" if @nx[:m23] + @l / 2 + R['Gat_b'] > @xl[:g3] - @l / 2 + 1e-6
      raise "#{@name}: m crossing too close to m23's" if @nx[:m] - @nx[:m23] < @dx - 1e-6
      @nx.each_value { |x| vdd_cross(x, @l) }
      right = [@xR + C.edge + R['Act_b'] / 2, @on.x1 + R['Act_b'] / 2,
               @c2 + @l / 2 + R['Gat_d'] + R['Act_d'] / T['taps']['height']].max   # the ntap piece past m's crossing
      self.width = right
    end

    # the crossings' x and y: m23 (column xc of the groups) has a pad in each half, g2 + Gat.b
    # clear (pad_x1); the lower one at track 0 (a Via1/Via2 stack, Metal3 on to the pair's m23
    # strips), the upper one a Gat.b above the S0 pad, on a Metal1 bar from the upper mm strip.
    # m (c2, level_x) has its lower pad at (xmp, ym) and meets the output gates' poly bar (ybar)
    # in the upper half; s1b's pad on g6 shares ym.
    def crossing_plan
      x = @xl
      @pad_x1 = C.grid_up(x[:g2] + C.pp(@l))
      raise "#{@name}: m23 pad too close to the B inverter strip" if x[:bb] - @pad_x1 < C.pj - 1e-6
      raise "#{@name}: m23 pad misses the crossing" if @pad_x1 + D['pad'] / 2 < x[:xc] - @l / 2 + 1e-6
      @y1_lo = @t[0]
      @y1_up = @t[0] + D['pad'] + R['Gat_b']
      @ybar = C.grid_down((@on.y1 + @op.y0) / 2)
      # the lower pads of m (xmp, left of the pair, on m's crossing) and of s1b (x6p, on g6 right
      # of the m strip): their Metal1 M1.b clear of the N strips' Via1 landings on track 0 and of
      # the PMOS strips' Metal1
      pm = R['Cnt_a'] / 2 + R['M1_c1']
      lo = @t[0] + C.v1e + R['M1_b'] + pm
      hi = strip_m1(@p2)[0] - R['M1_b'] - pm
      raise "#{@name}: no room for the lower m and s1b pads" if hi < lo - 1e-6
      @ym = C.grid_down((lo + hi) / 2)
      raise "#{@name}: m pad too close to the PMOS" if @p2.y0 - (@ym + R['Cnt_a'] / 2) < R['Cnt_e'] - 1e-6
      @xmp = @xl[:s] + C.pj
      raise "#{@name}: m pad misses its crossing" if @xmp - D['pad'] / 2 > @c2 + @l / 2 - 1e-6
      raise "#{@name}: m pad too close to g5" if @g5 - @l / 2 - (@xmp + D['pad'] / 2) < R['Gat_b'] - 1e-6
      @x6p = @xM + C.pj
      raise "#{@name}: s1b pad misses g6" if @x6p - D['pad'] / 2 > @g6 + @l / 2 - 1e-6
      # m01's Metal2 from the group ends M2.b before the s1b via on the S1 inverter's output strip
      # (track 2), and M2.b before a router's Metal2 wire (Mn.a wide) centred anywhere over the
      # S1 pin's strip, so the pin keeps its Metal2 escape upward; it goes on in Metal3, and its
      # run to the N strip passes below track 0's Metal3
      e2 = R['V2_a'] / 2 + R['V2_c1']
      @xm01 = C.grid_down([@xl[:s] - C.v1e, @xl[:ps] - D['strip_w'] / 2 - R['Mn_a'] / 2].min - R['M2_b'] - e2)
      @y3 = @t[0] - R['M3_a'] - R['M3_b']
      raise "#{@name}: m01's Metal3 meets the rail band" if @y3 - R['M3_a'] / 2 < Romux.rail_band_half - 1e-6
      # ntap crossings this far apart leave pieces of Act.d between their cuts (Gat.d each side)
      th = T['taps']['height']
      @dx = @l + 2 * R['Gat_d'] + C.grid_up([R['Act_a'], R['Act_d'] / th].max)
    end

    # GatPoly of a crossing: its column at xr through both PMOS rows (ya, yb: the ends, cell y)
    # and, where it passes the ntap at xn != xr, a step in the strip between each PMOS row and
    # the ntap (Gat.d from the ntap, above the rows' gate end caps)
    def cross_poly(xr, xn, ya, yb, tag:)
      h = @l / 2
      zt = MID - T['taps']['height'] / 2 - R['Gat_d']
      zb = zt - R['Gat_a']
      if (xr - xn).abs < 1e-9
        box('GatPoly', xr - h, ya, xr + h, yb, tag: tag)
        return
      end
      raise "#{@name}: a crossing step meets the gate end caps" if zb < D['p_y1'] + R['Gat_c'] - 1e-9
      box('GatPoly', xr - h, ya, xr + h, zt, tag: tag)
      box('GatPoly', xr - h, H - zt, xr + h, yb, tag: tag)
      [[zb, zt], [H - zt, H - zb]].each do |y0, y1|
        box('GatPoly', [xr, xn].min - h, y0, [xr, xn].max + h, y1, tag: tag)
      end
      box('GatPoly', xn - h, zb, xn + h, H - zb, tag: tag)
    end

    # output inverter (upper): right of m's crossing (Gat.d), its first strip X on the pin grid,
    # ng_out fingers (X VSS X ...)
    def output_islands
      go = C.gs(@lo_)
      @xX = C.grid_up(@c2 + @l / 2 + R['Gat_d'] + C.edge, SITE_W)
      gates = (0...@ng).map { |i| ['m', @xX + go + 2 * go * i, @lo_] }
      strips = (0..@ng).map { |j| [j.even? ? 'X' : 'VSS', @xX + 2 * go * j] }
      x0 = strips.first[1] - C.edge
      raise "#{@name}: output inverter overlaps the S0 inverter" if x0 - @xu[:end] < R['Act_b'] - 1e-6
      @on = row_island(:n, :upper, @wno, x0, strips.last[1] + C.edge, gates, strips, name: 'ON')
      @op = row_island(:p, :upper, @wpo, x0, strips.last[1] + C.edge, gates,
                       strips.map { |net, xx| [net == 'VSS' ? 'VDD' : net, xx] }, name: 'OP')
      @on.gates.each { |_, a, b| poly(:upper, a, @on.y1, b, @op.y0) }
    end

    # x plan of a TG pair beside a group's select inverter: m's crossing (c) in the break between,
    # Gat.d from both PMOS islands
    def level_x(xg)
      gs = C.gs(@l)
      v = { c: xg[:end] + R['Gat_d'] + @l / 2 }
      v[:xL] = [xg[:s] + C.brk, v[:c] + @l / 2 + R['Gat_d'] + C.edge].max
      v[:g5] = v[:xL] + gs
      v[:xM] = v[:g5] + gs
      v[:g6] = v[:xM] + gs
      v[:xR] = v[:g6] + gs
      v
    end

    # the pair's two islands: strip nets (left, middle, right) of each row, gates sel (g5, g6),
    # each one poly from N to P
    def level(half, lx, nn, np, sel, tag)
      l = @l
      st = ->(nets) { [[nets[0], lx[:xL]], [nets[1], lx[:xM]], [nets[2], lx[:xR]]] }
      g = [[sel[0], lx[:g5], l], [sel[1], lx[:g6], l]]
      n = row_island(:n, half, @wn, lx[:xL] - C.edge, lx[:xR] + C.edge, g, st.call(nn), name: "#{tag}N")
      p = row_island(:p, half, @wp, lx[:xL] - C.edge, lx[:xR] + C.edge, g, st.call(np), name: "#{tag}P")
      n.gates.each { |_, a, b| poly(half, a, n.y1, b, p.y0) }
      [n, p]
    end

    # ---------------------------------------------------------------- routing
    def yc(half, y)
      yy(half, y)
    end

    # a Via1 + Via2 stack at (x, y) (cell) on a pad whose Metal2 gets the area of M2.d as a
    # horizontal bar from xa to xb (cell x), of M2.a height from ya (cell y) up
    def stack(x, y, xa, xb, ya, yb, tag: nil)
      via(x, y, tag: tag)
      via2_land(x, y, tag: tag)
      box('Metal2', xa, ya, xb, yb, tag: tag)
      raise "#{@name}: Metal2 pad below M2.d at #{x},#{y}" if (xb - xa) * (yb - ya) < R['M2_d'] - 1e-9
    end

    def rails_and_joins(half, gr, x, n)
      nr, p1, p2, p3 = gr[:n], gr[:p1], gr[:p2], gr[:p3]
      [x[:g0] - C.gs(@l), x[:vss]].each do |xv|
        m1v(xv, yc(half, 0.0), yc(half, lmid(nr)))
      end
      m1v(x[:g0] - C.gs(@l), MID, yc(half, lmid(p1)))
      m1v(x[:vss], MID, yc(half, lmid(p3)))
      m1v(x[:ab], yc(half, lmid(nr)), yc(half, lmid(p1)))
      m1v(x[:mm], yc(half, lmid(nr)), yc(half, lmid(p2)))
      m1v(x[:bb], yc(half, lmid(nr)), yc(half, lmid(p3)))
      m1v(x[:s], yc(half, lmid(nr)), yc(half, lmid(p3))) if x[:s]
    end

    # pin column range (half-local): clear of the NMOS and PMOS strip Metal1 by M1.b
    def pin_range(gr)
      [strip_m1(gr[:n])[1] + R['M1_b'], strip_m1(gr[:p2])[0] - R['M1_b']]
    end

    # input pads and pins of a group; with tg: the TG gate pads too (the upper group only: S0
    # and s0b reach the lower group through the gate columns themselves)
    def group_pads(half, gr, x, n, tg: false)
      nr = gr[:n]
      lo, hi = pin_range(gr)
      yp = C.grid_down((lo + hi) / 2)
      pads = [[0, x[:pa], n[:a]], [3, x[:pb], n[:b]]]
      pads << [4, x[:ps], n[:sel]] if n[:sel]
      pads.each do |gi, xp, net|
        gate_pad(nr, gi, xp, net, yc: yp)
        m1v(xp, yc(half, lo), yc(half, hi))
        pin(net, xp, yc(half, lo), yc(half, hi))
      end
      return unless tg
      # TG gates: s0b (below the bb crossing's landing on track 2) and S0 (on track 0, its
      # Metal1 grown away from the m23 bar above it)
      ys = shigh(gr)
      gate_pad(nr, 1, x[:pl], 's0b', yc: ys)
      mlen = min_m1_len / 2
      m1v(x[:pl], yc(half, ys - mlen), yc(half, ys + mlen))
      gate_pad(nr, 2, x[:pr], 'S0', yc: @t[0])
      m1v(x[:pr], yc(half, @t[0] + C.v1e - min_m1_len), yc(half, @t[0] + C.v1e))
    end

    # s0b pad y (half-local): its Metal1 M1.b below the bb crossing's Via1 landing on track 2,
    # its stack's Metal2 pad M2.b below that crossing
    def shigh(gr)
      land = R['V1_a'] / 2 + R['V1_c1']
      y = C.grid_down(@t[2] - land - R['M1_b'] - min_m1_len / 2)
      raise "#{@name}: s0b Metal2 pad meets the bb crossing" if y + C.v1e > @t[2] - R['M2_a'] / 2 - R['M2_b'] + 1e-6
      raise "#{@name}: s0b pad too close to the TG PMOS" if gr[:p2].y0 - (y + R['Cnt_a'] / 2) < R['Cnt_e'] - 1e-6
      y
    end

    # the two TG strip crossings (ab: N strip to P2's right strip; bb: P2's left strip to the B
    # inverter's strip) on tracks ta and tb; mm's exit when x_end (track 1, a jog past the ab
    # crossing, track 2)
    def group_metal2(half, x, n, ta, tb, x_end: nil)
      t = ->(i) { yc(half, @t[i]) }
      via(x[:ab], t[ta]); via(x[:pr], t[ta])
      m2h(t[ta], x[:ab], x[:pr], tag: "wire:#{n[:ab]}")
      via(x[:pl], t[tb]); via(x[:bb], t[tb])
      m2h(t[tb], x[:pl], x[:bb], tag: "wire:#{n[:bb]}")
      return unless x_end
      raise "#{@name}: mm's exit needs the ab crossing on track 2" unless ta == 2
      via(x[:mm], t[1])
      xj = C.grid_up(x[:pr] + C.v1e + R['M2_b'] + R['M2_a'] / 2)
      m2_path([[x[:mm], t[1]], [xj, t[1]], [xj, t[2]], [x_end, t[2]]], tag: "wire:#{n[:mm]}")
    end

    def routing
      lo, up = :lower, :upper
      nl = { a: 'A0', b: 'A1', ab: 'a0b', bb: 'a1b', mm: 'm01', sel: 'S1', sb: 's1b' }
      nu = { a: 'A2', b: 'A3', ab: 'a2b', bb: 'a3b', mm: 'm23', sel: 'S0', sb: 's0b' }
      rails_and_joins(lo, @gl, @xl, nl)
      rails_and_joins(up, @gu, @xu, nu)
      group_pads(lo, @gl, @xl, nl)
      group_pads(up, @gu, @xu, nu, tg: true)
      # lower: ab on track 2, bb on track 3, m01 out to the second level; upper: bb on track 2
      # (its landing clear of the m23 bar), ab on track 3
      group_metal2(lo, @xl, nl, 2, 3, x_end: @xm01)
      group_metal2(up, @xu, nu, 3, 2)
      select_columns
      m23_crossing
      second_level
      select_routing
      output_stage
    end

    # the group TG gate columns g1 (s0b) and g2 (S0) run on from the lower PMOS row through the
    # VDD line into the upper one (vdd_cross cut the ntap around them in placement)
    def select_columns
      raise "#{@name}: groups not aligned" unless (@xl[:g1] - @xu[:g1]).abs < 1e-6 && (@xl[:g2] - @xu[:g2]).abs < 1e-6
      cross_poly(@xl[:g1], @nx[:s0b], D['p_y1'], H - D['p_y1'], tag: 'cross:s0b')
      cross_poly(@xl[:g2], @nx[:S0], D['p_y1'], H - D['p_y1'], tag: 'cross:S0')
    end

    # m23 from the upper mm strip (a Metal1 bar to its pad) down the GatPoly wire at xc to the
    # lower pad, a Via1/Via2 stack on track 0 and Metal3 to the second level's m23 strips
    def m23_crossing
      up = :upper
      x = @xl[:xc]
      h = @l / 2
      p = D['pad'] / 2
      c = R['Cnt_a'] / 2
      [[:lower, @y1_lo], [up, @y1_up]].each do |half, y|
        hbox('GatPoly', half, @pad_x1 - p, y - p, @pad_x1 + p, y + p, tag: 'cross:m23')
        hbox('Cont', half, @pad_x1 - c, y - c, @pad_x1 + c, y + c, tag: 'cont:m23:pad')
        m = c + R['M1_c1']
        hbox('Metal1', half, @pad_x1 - D['strip_w'] / 2, y - m, @pad_x1 + D['strip_w'] / 2, y + m)
        raise "#{@name}: m23 pad too close to the PMOS" if D['p_y1'] - @wp - (y + c) < R['Cnt_e'] - 1e-6
      end
      cross_poly(x, @nx[:m23], @y1_lo, H - @y1_up, tag: 'cross:m23')
      # upper: the pad on a bar from the mm strip (which joins the TG's N and P strips)
      w = D['strip_w'] / 2
      m1h(yy(up, @y1_up), @xu[:mm] - w, @pad_x1 + w, tag: 'wire:m23')
      # lower: pad Metal1 of M1.d, stack
      y0 = @t[0]
      m1v(@pad_x1, y0 + C.v1e - min_m1_len, y0 + C.v1e)
      a = C.grid_up(R['M2_d'] / R['M2_a'])
      xa = @pad_x1 - a / 2
      stack(@pad_x1, y0, xa, xa + a, y0 - R['M2_a'] / 2, y0 + R['M2_a'] / 2, tag: 'wire:m23')
      # on along track 0 to the pair's N m23 strip (xL), up at xM to track 3 and its P m23 strip (xR)
      m3_path([[@pad_x1, y0], [@xM, y0], [@xM, @t[3]], [@xR, @t[3]]], tag: 'wire:m23')
      strip_stack(@xL, y0, tag: 'wire:m23')
      strip_stack(@xR, @t[3], tag: 'wire:m23')
    end

    # a Via1/Via2 stack on a strip at (x, y) (lower cell coords), its Metal2 a bar of M2.d to the left
    def strip_stack(x, y, tag: nil)
      via(x, y, tag: tag)
      via2_land(x, y, tag: tag)
      a = C.grid_up(R['M2_d'] / R['M2_a'])
      box('Metal2', x + C.v1e - a, y - R['M2_a'] / 2, x + C.v1e, y + R['M2_a'] / 2, tag: tag)
    end

    # second level (lower): the S1 bar from the S1 inverter's gate to g5, the s1b pad on g6, m's
    # pad and crossing, and the m01/m23 strips (each net on one N and the other P strip)
    def second_level
      n, p = @n2, @p2
      t = @t
      lo = :lower
      h = @l / 2
      w = D['strip_w'] / 2
      # m: the middle strips joined on Metal1, a bar left to m's pad, whose GatPoly column
      # crosses the VDD line to the output gates' bar (upper half)
      m1v(@xM, lmid(n), lmid(p))
      pd = D['pad'] / 2
      c = R['Cnt_a'] / 2
      box('GatPoly', @xmp - pd, @ym - pd, @xmp + pd, @ym + pd, tag: 'cross:m')
      box('GatPoly', @c2 - h, @ym - pd, @c2 + h, H - @ybar, tag: 'cross:m')
      box('Cont', @xmp - c, @ym - c, @xmp + c, @ym + c, tag: 'cont:m:pad')
      box('Metal1', @xmp - w, @ym - c - R['M1_c1'], @xmp + w, @ym + c + R['M1_c1'])
      m1h(@ym, @xmp, @xM, tag: 'wire:m')
      # S1: a poly bar Gat.d above the NMOS rows, from the S1 inverter's gate to g5
      yb = n.y1 + R['Gat_d']
      poly(lo, @xl[:g4] - h, yb, @g5 + h, yb + R['Gat_a'], tag: 'poly:S1')
      # s1b: the pad on g6 right of the m strip, Metal2 on track 2 from the inverter's output strip
      gate_pad(n, 1, @x6p, 's1b', yc: @ym)
      via(@x6p, @ym, dir: :v)
      # its Metal1 (held between the N strips' landings and the PMOS strips) grows right to M1.d
      yh = C.v1e
      box('Metal1', @x6p - w, @ym - yh, @x6p - w + C.grid_up(R['M1_d'] / (2 * yh)), @ym + yh)
      via(@xl[:s], t[2])
      m2_path([[@xl[:s], t[2]], [@x6p, t[2]], [@x6p, @ym]], tag: 'wire:s1b')
      # N strips up to their stacks on track 0
      m1v(@xL, lmid(n), t[0])
      m1v(@xR, lmid(n), t[0])
      # m01: Metal3 from the group's mm via (track 1) down below track 0's Metal3 and on to the N
      # strip (xR); from the end of the group's Metal2 up to track 3 and the P strip (xL)
      tg = 'wire:m01'
      via2_land(@xl[:mm], t[1], tag: tg)
      m3_path([[@xl[:mm], t[1]], [@xl[:mm], @y3], [@xR, @y3], [@xR, t[0]]], tag: tg)
      strip_stack(@xR, t[0], tag: tg)
      via2_land(@xm01, t[2], tag: tg)
      m3_path([[@xm01, t[2]], [@xm01, t[3]], [@xL, t[3]]], tag: tg)
      strip_stack(@xL, t[3], tag: tg)
    end

    # S0 and s0b (upper half, clear of the rail bands): the S0 inverter's pin joins the S0 TG pad
    # by Metal3 (a Via1/Via2 stack on each, the pin's M2.b above track 1's landing), its output
    # (s0b) joins the s0b TG pad by Metal3 along track 3
    def select_routing
      up = :upper
      xu = @xu
      lg = C.v1e
      w2 = R['M2_a']
      a = C.grid_up(R['M2_d'] / w2)
      # S0 TG pad: stack on track 0
      y0 = yy(up, @t[0])
      stack(xu[:pr], y0, xu[:pr] - a / 2, xu[:pr] + a / 2, y0 - w2 / 2, y0 + w2 / 2, tag: 'wire:S0')
      # S0 inverter pin: a stack whose Metal2 keeps M2.b from track 2
      ys0 = yy(up, @t[2] - w2 / 2 - R['M2_b'] - lg)
      via(xu[:ps], ys0, dir: :v)
      via2_land(xu[:ps], ys0, dir: :v)
      h = 2 * lg
      box('Metal2', xu[:ps] - w2 / 2, ys0 - lg, xu[:ps] - w2 / 2 + C.grid_up(R['M2_d'] / h), ys0 + lg)
      # the S0 column as wide as its landing (no notch), then Metal3 to the pin
      e3 = R['V2_a'] / 2 + R['V2_c1']
      box('Metal3', xu[:pr] - e3, ys0, xu[:pr] + e3, y0, tag: 'wire:S0')
      m3_path([[xu[:pr], ys0], [xu[:ps], ys0]], tag: 'wire:S0')
      # s0b TG pad: stack, its square Metal2 pad toward the NMOS row, left of mm's column
      ys = yy(up, shigh(@gu))
      side = Romux.snap(Math.sqrt(R['M2_d']), R['grid'])
      xb = xu[:pl] + lg
      stack(xu[:pl], ys, xb - side, xb, ys - lg, ys - lg + side, tag: 'wire:s0b')
      # S0 inverter output: Via1/Via2 on its PMOS strip at track 3, a Metal2 bar of M2.d
      y3 = yy(up, @t[3])
      via(xu[:s], y3)
      via2_land(xu[:s], y3)
      box('Metal2', xu[:s] - lg, y3 - w2 / 2, xu[:s] - lg + a, y3 + w2 / 2)
      m3_path([[xu[:s], y3], [xu[:pl], y3], [xu[:pl], ys]], tag: 'wire:s0b')
    end

    # output inverter (upper): its gates (ng_out fingers) joined by a GatPoly bar mid-way between
    # the rows, the bar running left to m's crossing at c2
    def output_stage
      up = :upper
      n, p = @on, @op
      h = R['Gat_a'] / 2
      poly(up, @c2 - @l / 2, @ybar - h, n.gates.last[2], @ybar + h, tag: 'cross:m')
      n.strips.each_with_index do |(net, x), i|
        if net == 'X'
          m1v(x, yy(up, lmid(n)), yy(up, lmid(p)))
        else
          m1v(x, yy(up, 0.0), yy(up, lmid(n)))
          m1v(p.strips[i][1], MID, yy(up, lmid(p)))
        end
      end
      xs = n.strips.select { |net, _| net == 'X' }.map(&:last)
      if xs.size > 1
        yb = strip_m1(n)[1] + R['M1_b'] + D['strip_w'] / 2
        m1h(yy(up, yb), xs.min, xs.max)
      end
      pin('X', @xX, yy(up, lmid(p)), yy(up, lmid(n)))
    end
  end

  CELLS << [TGMux4, 'romux_tgmux4_1', [1]]
  CELLS << [TGMux4, 'romux_tgmux4_2', [2]]
end
