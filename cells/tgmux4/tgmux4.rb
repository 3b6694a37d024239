# romux_tgmux4_<drive>: X = A[S1 S0], a two-level transmission-gate tree on locally inverted data.
#
# Both halves carry one first-level group: two data inverters sharing diffusion with their two
# TGs (N row: VSS -A- ab -s0b- mm -S0- bb -B- VSS, one diffusion; P row: the TG pair mirrored,
# a1b -s0b- mm -S0- a0b, so both TG gates are single polys from N to P), and a select inverter
# sharing the group's VSS strip. Lower half: group A0/A1 (-> m01), the S1 inverter and the
# second-level TG pair (m01/m23 -> m, gates joined by one poly bar); upper half: group A2/A3
# (-> m23), the S0 inverter and the output inverter (m -> X, ng_out fingers).
# Metal1 joins N and P strips; Metal2 crosses the mirrored TG strips (ab, bb) over the PMOS rows
# and carries mm out of each group; Metal3 carries S0, s0b between the halves and m up to the
# output gate. Every distance is derived from tech/template.yaml (layout/lib/romux_compact_mux4.rb).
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
      @t = tr            # half-local track y: 0 1.68 1 2.10 2 2.52 3 2.94 4 3.36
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
      g[:bb] = g[:pr] + C.brk              # B inverter output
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
      gs = C.gs(@l)
      @xl = group_x(1)           # lower: S1 inverter one site past A1's pin
      @xu = group_x(1)           # upper: S0 inverter one site past A3's pin
      @gl = group(:lower, @xl, { a: 'A0', b: 'A1', ab: 'a0b', bb: 'a1b', mm: 'm01', sel: 'S1', sb: 's1b', tag: 'GA' })
      @gu = group(:upper, @xu, { a: 'A2', b: 'A3', ab: 'a2b', bb: 'a3b', mm: 'm23', sel: 'S0', sb: 's0b', tag: 'GB' })
      # second level (lower): N m01 -s1b- m -S1- m23, P m01 -S1- m -s1b- m23
      lx = level_x(@xl)
      @p5, @xL, @g5, @xM, @g6, @xR = lx.values_at(:p5, :xL, :g5, :xM, :g6, :xR)
      @n2, @p2 = level(:lower, lx, %w[m01 m m23], %w[s1b S1], 'L2')
      output_islands
      right = [@xR + C.edge, @on.x1].max
      self.width = right + R['Act_b'] / 2
    end

    # output inverter (upper): m's pad one Metal1 space past the S0 inverter's s0b join, X the
    # next grid line, ng_out fingers
    def output_islands
      @xm = C.grid_up(@xu[:s] + C.pj)
      @xX = C.grid_up(@xm + C.pj, SITE_W)
      go = C.gs(@lo_)
      g1 = @xX - go
      gates = (0...@ng).map { |i| ['m', g1 + 2 * go * i, @lo_] }
      strips = (0..@ng).map { |j| [j.even? ? 'VSS' : 'X', g1 - go + 2 * go * j] }
      x0 = strips.first[1] - C.edge
      raise "#{@name}: output inverter overlaps the S0 inverter" if x0 - @xu[:end] < R['Act_b'] - 1e-6
      @on = row_island(:n, :upper, @wno, x0, strips.last[1] + C.edge, gates, strips, name: 'ON')
      @op = row_island(:p, :upper, @wpo, x0, strips.last[1] + C.edge, gates,
                       strips.map { |net, xx| [net == 'VSS' ? 'VDD' : net, xx] }, name: 'OP')
      @on.gates.each { |_, a, b| poly(:upper, a, @on.y1, b, @op.y0) }
    end

    # x plan of a TG pair beside a group's select inverter, whose output (the pair's inverted
    # select) meets the N g5 pad at p5 and whose gate poly continues as the pair's select bar
    def level_x(xg)
      gs = C.gs(@l)
      v = { p5: xg[:g4] + C.pp(@l) }
      v[:xL] = [xg[:s] + C.brk, v[:p5] + C.pj].max
      v[:g5] = v[:xL] + gs
      v[:xM] = v[:g5] + gs
      v[:g6] = v[:xM] + gs
      v[:xR] = v[:g6] + gs
      v
    end

    # the pair's two islands: strips nets (left, middle, right), gates sel [inverted, true] on N
    # (swapped on P)
    def level(half, lx, nets, sel, tag)
      l = @l
      st = [[nets[0], lx[:xL]], [nets[1], lx[:xM]], [nets[2], lx[:xR]]]
      n = row_island(:n, half, @wn, lx[:xL] - C.edge, lx[:xR] + C.edge, [[sel[0], lx[:g5], l], [sel[1], lx[:g6], l]],
                     st, name: "#{tag}N")
      p = row_island(:p, half, @wp, lx[:xL] - C.edge, lx[:xR] + C.edge, [[sel[1], lx[:g5], l], [sel[0], lx[:g6], l]],
                     st, name: "#{tag}P")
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

    # input pads and pins of a group; returns the high pad y (half-local) used by s0b
    def group_pads(half, gr, x, n)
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
      # TG gates: s0b (high, its Metal2 pad left of mm's exit) and S0 (on track 0)
      ys = shigh(gr)
      gate_pad(nr, 1, x[:pl], 's0b', yc: ys)
      mlen = min_m1_len / 2
      m1v(x[:pl], yc(half, ys - mlen), yc(half, ys + mlen))
      gate_pad(nr, 2, x[:pr], 'S0', yc: @t[0])
      m1v(x[:pr], yc(half, @t[0] - mlen), yc(half, @t[0] + mlen))
    end

    # s0b pad y (half-local): its Metal2 pad stays M2.b below the ab crossing on track 2
    def shigh(gr)
      top = @t[2] - R['M2_a'] / 2 - R['M2_b']
      y = top - R['V1_a'] / 2 - R['M2_c1']
      y = C.grid_down(y)
      raise "#{@name}: s0b pad too close to the TG PMOS" if gr[:p2].y0 - (y + R['Cnt_a'] / 2) < R['Cnt_e'] - 1e-6
      y
    end

    # the two TG strip crossings and mm's exit (track 1, a jog past the ab crossing, track 2)
    def group_metal2(half, x, n, x_end)
      t = ->(i) { yc(half, @t[i]) }
      via(x[:ab], t[2]); via(x[:pr], t[2])
      m2h(t[2], x[:ab], x[:pr], tag: "wire:#{n[:ab]}")
      via(x[:pl], t[3]); via(x[:bb], t[3])
      m2h(t[3], x[:pl], x[:bb], tag: "wire:#{n[:bb]}")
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
      group_pads(up, @gu, @xu, nu)
      group_metal2(lo, @xl, nl, @xL)
      group_metal2(up, @xu, nu, @xR)
      second_level
      select_routing
      output_stage
    end

    # second level: S1 one poly (inverter gate, P g5, N g6); s1b pads on N g5 (beside the s1b join)
    # and P g6 (a Metal1 bar back to the join); m01, m, m23 strips N to P on Metal2
    # the select wiring of a TG pair (level_x, level): inverted-select pads on N g5 (p5) and P g6,
    # joined on Metal1 to the inverter output; the select bar from the inverter gate to N g6,
    # P g5 from it (bar_to: the bar's right end, when a further pair shares it)
    def level_gates(half, xg, lx, n, p, sel, bar_to: nil)
      l = @l
      gate_pad(n, 0, lx[:p5], sel[0])
      gate_pad(p, 1, lx[:g6], sel[0])
      ypn = pad_y(n) + D['pad'] / 2
      ypp = pad_y(p) - D['pad'] / 2
      yd = C.grid_down((ypn + ypp) / 2)
      raise "#{@name}: #{sel[1]} bar has no room" if yd - R['Gat_a'] / 2 - ypn < R['Gat_b'] - 1e-6 || ypp - yd - R['Gat_a'] / 2 < R['Gat_b'] - 1e-6
      h = R['Gat_a'] / 2
      poly(half, xg[:g4] - l / 2, yd - h, (bar_to || lx[:g6]) + l / 2, yd + h, tag: "poly:#{sel[1]}")
      poly(half, lx[:g5] - l / 2, yd, lx[:g5] + l / 2, p.y0)
      poly(half, lx[:g6] - l / 2, n.y1, lx[:g6] + l / 2, yd)
      m1h(yc(half, pad_y(p)), xg[:s], lx[:g6], tag: "wire:#{sel[0]}")
      yd
    end

    # a pair's strips: N to Metal2 on track 0, P on track 3 (the columns between are the caller's)
    def level_vias(half, lx, n)
      t = @t
      [lx[:xL], lx[:xM], lx[:xR]].each do |x|
        m1v(x, yc(half, lmid(n)), yc(half, t[0]))
        via(x, yc(half, t[0]))
        via(x, yc(half, t[3]), dir: :v)
      end
    end

    def second_level
      n, p = @n2, @p2
      lx = { p5: @p5, xL: @xL, g5: @g5, xM: @xM, g6: @g6, xR: @xR }
      level_gates(:lower, @xl, lx, n, p, %w[s1b S1])
      level_vias(:lower, lx, n)
      t = @t
      s = R['M2_a'] / 2
      box('Metal2', @xL - s, t[0], @xL + s, t[3])
      box('Metal2', @xM - s, t[0], @xM + s, t[3])
      box('Metal2', @xR - s, t[0], @xR + s, yy(:upper, t[2]), tag: 'wire:m23:x')
      # m up to the output gate on Metal3 (a jog over the VDD rail)
      via2_land(@xM, t[2])
      ym = yy(:upper, m_via_y)
      m3_path([[@xM, t[2]], [@xM, MID], [@xm, MID], [@xm, ym]], tag: 'wire:m')
    end

    # S0 and s0b: Metal3 from the lower group's pads to the upper group's; the S0 inverter's pin
    # joins S0 by Metal3 on track 1, its output joins s0b by Metal2 on track 4 and a Via2
    def select_routing
      up = :upper
      xl, xu = @xl, @xu
      select_columns(xl, xu, @gl)
      lg = C.v1e
      w2 = R['M2_a']
      # S0 inverter pin -> S0: a Via1/Via2 stack on the pin just above mm's Metal2 (M2.b), its
      # Metal2 pad growing right (M2.d), Metal3 to the S0 column
      ys0 = yy(up, @t[2]) + w2 / 2 + R['M2_b'] + lg
      via(xu[:ps], ys0, dir: :v)
      via2_land(xu[:ps], ys0, dir: :v)
      h = 2 * lg
      box('Metal2', xu[:ps] - w2 / 2, ys0 - lg, xu[:ps] - w2 / 2 + C.grid_up(R['M2_d'] / h), ys0 + lg)
      m3_path([[xl[:pr], ys0], [xu[:ps], ys0]], tag: 'wire:S0')
      e3 = R['V2_a'] / 2 + R['V2_c1']      # the S0 column's top landing down to it (no notch)
      box('Metal3', xl[:pr] - e3, ys0, xl[:pr] + e3, yy(up, @t[0]))
      # S0 inverter output -> s0b: Metal2 down to track 4, left to the s0b column, Via2 up
      y3 = yy(up, @t[3])
      y4 = yy(up, @t[4])
      via(xu[:s], y3)
      m2_path([[xu[:s], y3], [xu[:s], y4], [xl[:pl], y4]], tag: 'wire:s0b')
      via2_land(xl[:pl], y4)
    end

    # the S0 and s0b Metal3 columns joining the TG pads of a lower and an upper group (x plans
    # xl, xu; gr: the lower group's islands)
    def select_columns(xl, xu, gr)
      up = :upper
      raise "#{@name}: groups not aligned" unless (xl[:pl] - xu[:pl]).abs < 1e-6 && (xl[:pr] - xu[:pr]).abs < 1e-6
      lg = C.v1e
      w2 = R['M2_a']
      a = R['M2_d'] / w2
      # S0: track 0 pads, Metal2 bars along track 0
      [@t[0], yy(up, @t[0])].each do |y|
        stack(xl[:pr], y, xl[:pr] - a / 2, xl[:pr] + a / 2, y - w2 / 2, y + w2 / 2)
      end
      m3_path([[xl[:pr], @t[0]], [xl[:pr], yy(up, @t[0])]], tag: 'wire:S0:x')
      # s0b: high pads, square Metal2 pads ending M2.b before mm's exit
      ys = shigh(gr)
      [[ys, 1], [yy(up, ys), -1]].each do |y, sgn|
        xb = xl[:pl] + lg
        side = Romux.snap(Math.sqrt(R['M2_d']), R['grid'])
        yt = y + sgn * lg
        stack(xl[:pl], y, xb - side, xb, [yt, yt - sgn * side].min, [yt, yt - sgn * side].max)
      end
      m3_path([[xl[:pl], ys], [xl[:pl], yy(up, ys)]], tag: 'wire:s0b:x')
    end

    # m's via (half-local y): its Metal2 landing below the bias band, its Metal1 M1.b from the
    # output PMOS strips
    def m_via_y
      lo, hi = band_hl
      y = C.grid_up(hi + C.v1e)
      top = strip_m1(@op)[0] - R['M1_b'] - C.v1e
      raise "#{@name}: no room for m's via" if y > top + 1e-6
      y
    end

    # the bias-band limits in half-local y: [bias tracks' top edge + M2.b]
    def band_hl
      bt = T['bias_tracks']
      nets = bt.keys.reject { |k| k == 'width' }
      hi = nets.map { |n| bt[n].min }.max + bt['width'] / 2 + R['M2_b']
      [0.0, hi]
    end

    def output_stage
      up = :upper
      n, p = @on, @op
      t0 = m_via_y
      gate_pad(n, 0, @xm, 'm', yc: t0)
      v = C.v1e
      m1v(@xm, yy(up, t0 + v), yy(up, t0 + v - min_m1_len))
      y = yy(up, t0)
      via(@xm, y, dir: :v)
      via2_land(@xm, y, dir: :v)
      # Metal2 pad (M2.d): down to M2.b above mm's Metal2
      yb = yy(up, @t[2]) + R['M2_a'] / 2 + R['M2_b']
      wd = C.grid_up(R['M2_d'] / (y + v - yb) / 2) * 2
      box('Metal2', @xm - wd / 2, yb, @xm + wd / 2, y + v)
      if @ng > 1
        pd = D['pad'] / 2
        poly(up, n.gates.first[1], t0 - pd, n.gates.last[2], t0 + pd)
      end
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
