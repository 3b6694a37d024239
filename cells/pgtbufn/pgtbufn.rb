# romux_pgtbufn_<drive>: power-gated tri-state bus driver (cells/pgtbufn/pgtbufn.yaml). Both halves:
#   lower half (vs domain): PMOS row  [VDD sb abp A VDD]  [VDD abp . tep X tep . abp VDD]  [VDD te tep]
#                           NMOS row  [abp A vs sb . sb . sb VSS]                           [vs te tep]
#     the MPPC/MPP/MNP/footer group left, the PMOS output stacks (two, middle nodes uncontacted) in
#     the middle, the tep inverter right; vs joins its two strips by a Metal1 link just over the
#     NMOS row; the stacks' abp (outer gates) leave left and tep (inner gates) right on Metal1
#     under the PMOS row.
#   upper half (vv domain): PMOS row  [vv A abn]  [sb S . S VDD S . S vv TE_B te] (SLEEP inverter
#                           pull-up and header share VDD, the header and MPE share vv)
#                           NMOS row  [VSS A abn S VSS S sb]  [VSS abn . te X te . abn VSS]  [te S VSS TE_B te]
#     every SLEEP gate is one poly net: a bar over the PMOS row, the NMOS clamps joined to the gates
#     above them (MNNC rises beside MPN). te leaves the output stack's te pad by Metal2 (track 2.52),
#     abn by Metal2 (same track, left), vv by Metal2 (track 2.94).
#   Metal3 joins the halves: A, sb, te and X, one vertical strap each (A with one jog on the VDD line).
# Pins: A, TE_B, SLEEP in the upper channel (tracks 1.68/2.10), X on the lower output strip.
require_relative '../../layout/lib/romux_compact'

module Romux
  class PgTBufN < DeviceCell
    FAMILY = 'pgtbufn'

    Chain = Struct.new(:kind, :half, :x0, :x1, :strips, :gates)

    def c_a; R['Cnt_a']; end
    def cw; R['Cnt_a'] + 2 * R['Cnt_c']; end
    def sw; D['strip_w']; end
    def ph; D['pad'] / 2; end
    def vl; R['V1_a'] / 2 + R['V1_c1']; end

    def rowspan(kind, w)
      kind == :n ? [D['n_y0'], D['n_y0'] + w] : [D['p_y1'] - w, D['p_y1']]
    end

    # a row of shared diffusion with gates of their own widths (stepped Activ): items alternate
    # strip (net, nil = uncontacted series node) and gate [net, l, w]. A strip is as tall as its
    # widest neighbour (at least a contactable strip); a contact keeps Gat.d + Cnt.c from a narrower gate.
    def chain(kind, half, x0, items, spans: {}, draw: true, name: 'c')
      n = items.size
      off = ->(h, w) { w >= h - 1e-9 ? R['Cnt_f'] : R['Gat_d'] + R['Cnt_c'] }
      hs = lambda do |i|
        ws = [i > 0 ? items[i - 1] : nil, i < n - 1 ? items[i + 1] : nil].compact.map { |g| g[2] }
        [ws.max, cw].max
      end
      strips = []
      gates = []
      cx = nil
      xb = nil
      items.each_with_index do |it, i|
        if i.odd?
          a = if items[i - 1].nil?
                xb + R['Gat_b']
              else
                cx + c_a + off.call(hs.call(i - 1), it[2])
              end
          xb = a + it[1]
          gates << [it[0], a, xb, it[2]]
        else
          if it.nil?
            raise "#{@name}: uncontacted node between unequal gates" unless items[i - 1][2] == items[i + 1][2]
            strips << [nil, nil, nil]
            next
          end
          cx = i.zero? ? x0 + R['Cnt_c'] : xb + off.call(hs.call(i), items[i - 1][2])
          strips << [it, cx + c_a / 2, hs.call(i)]
        end
      end
      x1 = cx + c_a + R['Cnt_c']
      ch = Chain.new(kind, half, x0, x1, strips, gates)
      draw_chain(ch, spans, name) if draw
      ch
    end

    def draw_chain(ch, spans, name)
      k = ch.kind
      h = ch.half
      ch.strips.each_with_index do |(net, x, hh), j|
        next unless net
        y0, y1 = rowspan(k, hh)
        hbox('Activ', h, x - c_a / 2 - R['Cnt_c'], y0, x + c_a / 2 + R['Cnt_c'], y1)
        sy0, sy1 = spans[j] || [y0, y1]
        contacts(h, x - c_a / 2, sy0, sy1, net, name)
      end
      ch.gates.each_with_index do |(_, a, b, w), i|
        y0, y1 = rowspan(k, w)
        l = ch.strips[i]
        r = ch.strips[i + 1]
        xl = l[0] ? l[1] : a
        xr = r[0] ? r[1] : b
        xr = ch.gates[i + 1][2] if r[0].nil?
        hbox('Activ', h, xl, y0, xr, y1)
        hbox('GatPoly', h, a, y0 - R['Gat_c'], b, y1 + R['Gat_c'], tag: "gate:#{name}#{i}")
      end
    end

    def gx(g)
      (g[1] + g[2]) / 2
    end

    # vertical Metal1 from a strip's middle to y (half-local)
    def strip_to(ch, j, y)
      x = ch.strips[j][1]
      y0, y1 = rowspan(ch.kind, ch.strips[j][2])
      m1c(ch.half, x, (y0 + y1) / 2, y)
    end

    def m1c(half, x, ya, yb)
      a, b = [ya, yb].minmax
      b = a + min_m1_len if b - a < min_m1_len
      hbox('Metal1', half, x - sw / 2, a, x + sw / 2, b)
    end

    def rail_of(ch, j)
      # VSS at the half's outer edge (half-local 0), VDD at the middle line
      strip_to(ch, j, ch.strips[j][0] == 'VDD' ? MID : 0.0)
    end

    def join_strips(n, jn, p, jp)
      raise "#{@name}: N/P strips not aligned" unless (n.strips[jn][1] - p.strips[jp][1]).abs < 1e-6
      y0 = rowspan(:n, n.strips[jn][2]).sum / 2
      y1 = rowspan(:p, p.strips[jp][2]).sum / 2
      m1c(n.half, n.strips[jn][1], y0, y1)
    end

    def join_gates(n, gn, p, gp)
      a = n.gates[gn]
      b = p.gates[gp]
      raise "#{@name}: gates not aligned" unless (a[1] - b[1]).abs < 1e-6 || (a[1] >= b[1] - 1e-6 && a[2] <= b[2] + 1e-6)
      hbox('GatPoly', n.half, a[1], rowspan(:n, a[3])[1], a[2], rowspan(:p, b[3])[0])
    end

    def cnt(half, x, y)
      c = c_a / 2
      hbox('Cont', half, x - c, y - c, x + c, y + c)
    end

    def pbox(half, x, y) # GatPoly pad around a contact
      hbox('GatPoly', half, x - ph, y - ph, x + ph, y + ph)
    end

    # Via1 with its Metal1 and Metal2 landings (:v, :h or nil)
    def v1(half, x, y, m1: :v, m2: :v)
      v = R['V1_a'] / 2
      hbox('Via1', half, x - v, y - v, x + v, y + v)
      w = sw / 2
      hbox('Metal1', half, x - w, y - vl, x + w, y + vl) if m1 == :v
      hbox('Metal1', half, x - vl, y - w, x + vl, y + w) if m1 == :h
      e = v + R['M2_c1']
      s = R['M2_a'] / 2
      hbox('Metal2', half, x - s, y - e, x + s, y + e) if m2 == :v
      hbox('Metal2', half, x - e, y - s, x + e, y + s) if m2 == :h
    end

    def m2w(half, x1, y1, x2, y2) # Metal2 wire between centre points
      s = R['M2_a'] / 2
      hbox('Metal2', half, [x1, x2].min - s, [y1, y2].min - s, [x1, x2].max + s, [y1, y2].max + s)
    end

    # Metal2 island of the minimum area around (x, y) with a Via2 (Via1 below it, placed by the caller)
    def island(half, x, y, wide: false, vy: y)
      if wide
        hw = Romux.snap(R['Mn_d'] / R['M2_a'] / 2, R['grid'])
        hbox('Metal2', half, x - hw, y - R['M2_a'] / 2, x + hw, y + R['M2_a'] / 2)
      else
        i = Romux.snap(Math.sqrt(R['Mn_d']) / 2, R['grid'])
        lo = m2_lo
        yc = [y, lo + i].max
        hbox('Metal2', half, x - i, yc - i, x + i, yc + i)
        vy = yc
      end
      v = R['V2_a'] / 2
      hbox('Via2', half, x - v, vy - v, x + v, vy + v)
      vy
    end

    def m2_lo
      m2_band[0]
    end

    def m3(x1, y1, x2, y2) # cell coords, centre line
      s = R['M3_a'] / 2
      e = R['V2_a'] / 2 + R['V2_c1']
      if (x1 - x2).abs < 1e-9
        box('Metal3', x1 - s, [y1, y2].min - e, x1 + s, [y1, y2].max + e)
      else
        box('Metal3', [x1, x2].min - s, y1 - s, [x1, x2].max + s, y1 + s)
      end
    end

    # ---------------- steps ----------------
    def devices
      d = @dv
      @w = ->(m) { d[m][:w] }
      @l = ->(m) { d[m][:l] }
    end

    def placement
      w = @w
      l = @l
      eb = T['template_check']['edge_rules'].map { |k| R[k] }.max
      ml = eb
      @eb = eb
      # ---- lower
      pl = ['VDD', ['sb', l['MPPC'], w['MPPC']], 'abp', ['A', l['MPP'], w['MPP']], 'VDD']
      nl = ['abp', ['A', l['MNP'], w['MNP']], 'vs', ['sb', l['MNFa'], w['MNFa']], nil,
            ['sb', l['MNFb'], w['MNFb']], nil, ['sb', l['MNFc'], w['MNFc']], 'VSS']
      lp = l['MPAa']
      wp = w['MPAa']
      p3 = ['VDD', ['abp', lp, wp], nil, ['tep', lp, wp], 'X', ['tep', lp, wp], nil, ['abp', lp, wp], 'VDD']
      wn = w['MNTa']
      n3 = ['VSS', ['abn', 0.13, wn], nil, ['te', 0.13, wn], 'X', ['te', 0.13, wn], nil, ['abn', 0.13, wn], 'VSS']
      n3[1][1] = l['MNAa']; n3[3][1] = l['MNTa']; n3[5][1] = l['MNTb']; n3[7][1] = l['MNAb']
      @yb = D['p_y1'] - wp
      @wire_hi = @yb - R['Cnt_e']
      @wire_lo = @wire_hi - c_a
      span_p = ->(wd) { [[D['p_y1'] - wd, @wire_hi + R['M1_b'] + R['M1_c1'] - R['Cnt_c']].max, D['p_y1']] }
      @pl = chain(:p, :lower, ml, pl, spans: { 2 => span_p[w['MPP']] }, name: 'PL')
      xabp = @pl.strips[1][1]
      @nl = chain(:n, :lower, xabp - c_a / 2 - R['Cnt_c'], nl,
                  spans: { 4 => [D['n_y0'], D['n_y0'] + cw] }, name: 'NL')
      # upper left
      un = ['VSS', ['A', l['MNN'], w['MNN']], 'abn', ['SLEEP', l['MNNC'], w['MNNC']], 'VSS',
            ['SLEEP', l['MNSI'], w['MNSI']], 'sb']
      @un = chain(:n, :upper, ml, un, name: 'UN')
      @up1 = chain(:p, :upper, ml, ['vv', ['A', l['MPN'], w['MPN']], 'abn'], name: 'UP1')
      # X column: on the pin grid, right of both left groups
      o3 = chain(:p, :lower, 0, p3, draw: false).strips[2][1]
      on = chain(:n, :upper, 0, n3, draw: false).strips[2][1]
      @xx = grid_at_or_above([@pl.x1 + R['Act_b'] + o3, @nl.x1 - c_a, @un.x1 + R['Act_b'] + on].max)
      @p3 = chain(:p, :lower, @xx - o3, p3, spans: { 0 => span_p[wp], 4 => span_p[wp] }, name: 'P3')
      @n3 = chain(:n, :upper, @xx - on, n3, name: 'N3')
      # lower right: tep inverter
      rp = ['VDD', ['te', l['MPQ'], w['MPQ']], 'tep']
      rn = ['vs', ['te', l['MNQ'], w['MNQ']], 'tep']
      xr = @p3.x1 + R['Act_b']
      @rp = chain(:p, :lower, xr, rp, spans: { 0 => span_p[w['MPQ']] }, name: 'RP')
      @rn = chain(:n, :lower, xr, rn, name: 'RN')
      # upper right: MPSI, header, MPE in one PMOS row; MNEC and MNE under it
      s1 = @un.gates[1]
      up2 = ['sb', ['SLEEP', l['MPSIa'], w['MPSIa']], nil, ['SLEEP', l['MPSIb'], w['MPSIb']], 'VDD',
             ['SLEEP', l['MPHb'], w['MPHb']], nil, ['SLEEP', l['MPHa'], w['MPHa']], 'vv',
             ['TE_B', l['MPE'], w['MPE']], 'te']
      @up2 = chain(:p, :upper, s1[2] + R['Gat_d'], up2, name: 'UP2')
      raise "#{@name}: MNSI and MPSIa gates not aligned" unless (@up2.gates[0][1] - @un.gates[2][1]).abs < 1e-6
      ur = ['te', ['SLEEP', l['MNEC'], w['MNEC']], 'VSS', ['TE_B', l['MNE'], w['MNE']], 'te']
      dry = chain(:n, :upper, 0, ur, draw: false)
      @ur = chain(:n, :upper, @up2.strips[4][1] - dry.strips[1][1], ur, name: 'UR')
      raise "#{@name}: MNE and MPE gates not aligned" unless (@ur.gates[1][1] - @up2.gates[4][1]).abs < 1e-6
      raise "#{@name}: upper right NMOS meets the output stack" if @ur.x0 < @n3.x1 + R['Act_b'] - 1e-9
      self.width = [@rp.x1, @rn.x1, @up2.x1, @ur.x1].max + eb
    end

    def routing
      lower_routing
      upper_routing
      straps
    end

    def lower_routing
      h = :lower
      p3 = @p3
      g = p3.gates
      lo = m2_lo + R['M2_a'] / 2                     # lowest Via1 y with its Metal2 in the CMOS band
      @lo = lo
      # rails
      [[@pl, 0], [@pl, 2], [@p3, 0], [@p3, 4], [@rp, 0]].each { |c, j| rail_of(c, j) }
      rail_of(@nl, 4)
      join_strips(@nl, 0, @pl, 1)                    # abp
      join_strips(@rn, 1, @rp, 1)                    # tep
      join_gates(@nl, 0, @pl, 1)                     # A
      join_gates(@rn, 0, @rp, 0)                     # te
      # ---- output stacks: tep bar over the row, tep contact under the right inner gate;
      # abp strip below, abp contact under the left outer gate
      yb = @yb
      hbox('GatPoly', h, g[1][1], D['p_y1'] + R['Gat_d'], g[2][2], D['p_y1'] + R['Gat_d'] + R['Gat_a'])
      wl = @wire_lo
      wh = @wire_hi
      ext = wl - R['Cnt_d']
      hbox('GatPoly', h, g[2][1], ext, g[2][2], yb)
      ys1 = ext - R['Gat_b']
      ys0 = ys1 - R['Gat_a']
      hbox('GatPoly', h, g[0][1], ys0, g[3][2], ys1)
      [0, 3].each { |i| hbox('GatPoly', h, g[i][1], ys0, g[i][2], yb) }
      yc = (wl + wh) / 2
      [[g[2], @rp.strips[1][1]], [g[0], @pl.strips[1][1]]].each do |gg, xt|
        x = gx(gg)
        cnt(h, x, yc)
        hbox('Metal1', h, x - c_a / 2, wl - R['M1_c1'], x + c_a / 2, wh + R['M1_c1'])
        hbox('Metal1', h, [x, xt].min - (xt < x ? sw / 2 : 0), wl, [x, xt].max + (xt > x ? sw / 2 : 0), wh,
             tag: xt > x ? 'wire:tep' : 'wire:abp')
      end
      # X: the strip down to the lowest track's Via1, a Via1 on track 3, the strap up
      xx = @xx
      t = ->(i) { track(:lower, i) }
      ybot = via_reach(t[1], false)
      m1c(h, xx, ybot, rowspan(:p, p3.strips[2][2]).sum / 2)
      v1(h, xx, t[3], m1: :v, m2: nil)
      island(h, xx, t[3], vy: t[3])
      @x_lo = t[3]
      pin('X', xx, ybot, via_reach(t[3], true))
      # ---- vs link just over the NMOS row (the footer's VSS strip keeps its contact low)
      yl0 = D['n_y0'] + cw - R['Cnt_c'] + R['M1_c1'] + R['M1_b']
      yl1 = yl0 + sw
      hbox('Metal1', h, @nl.strips[1][1] - sw / 2, yl0, @rn.strips[0][1] + sw / 2, yl1, tag: 'wire:vs')
      [[@nl, 1], [@rn, 0]].each { |c, j| strip_to(c, j, yl1) }
      # ---- footer sb: bar over the row, pad over the link on the middle gate, Via1 to Metal2
      fg = @nl.gates
      ny1 = D['n_y0'] + fg[1][3]
      hbox('GatPoly', h, fg[1][1], ny1 + R['Gat_d'], fg[3][2], ny1 + R['Gat_d'] + R['Gat_a'])
      xs = Romux.snap([gx(fg[2]), @p3.gates[0][1] - R['Gat_b'] - ph].min - R['grid'] / 2, R['grid'])
      yps = yl1 + R['M1_b'] + R['M1_c1'] + c_a / 2
      hbox('GatPoly', h, xs - ph, ny1 + R['Gat_d'], xs + ph, yps + ph)
      cnt(h, xs, yps)
      hbox('Metal1', h, xs - vl, yl1 + R['M1_b'], xs + vl, lo + sw / 2)
      v1(h, xs, lo, m1: nil, m2: nil)
      # ---- input pads (A, te) left of a gate, over the supply column: Via1 + island (strap foot)
      hmin = Romux.snap(R['M1_d'] / (2 * vl), R['grid'])
      top = wl - R['M1_b']
      pads = {}
      [[@nl.gates[0], :right, 'A'], [@rn.gates[0], :left, 'te']].each do |gg, side, net|
        x = side == :right ? gg[2] + ph : gg[1] - ph
        yc2 = Romux.snap([lo, top - hmin / 2].min - R['grid'] / 2, R['grid'])
        hbox('GatPoly', h, x - ph, yc2 - ph, x + ph, yc2 + ph)
        cnt(h, x, yc2)
        hbox('Metal1', h, x - vl, [top - hmin, lo - sw / 2].min, x + vl, [top, lo + sw / 2].max)
        v1(h, x, lo, m1: :h, m2: nil)
        pads[net] = [x, island(h, x, lo)]
      end
      @a_lo = pads['A']
      @te_lo = pads['te']
      # ---- MPPC sb pad and the sb Metal2: footer pad -> up -> left to MPPC's pad
      isl = Romux.snap(Math.sqrt(R['Mn_d']) / 2, R['grid'])
      ysb = @a_lo[1] + isl + R['Mn_b'] + R['M2_a'] / 2
      ysb = Romux.snap(ysb, R['grid'])
      pg = @pl.gates[0]
      xp = @pl.strips[1][1] - sw - R['M1_b']
      hbox('GatPoly', h, pg[1], ysb - ph, pg[2], rowspan(:p, pg[3])[0])
      pbox(h, xp, ysb)
      hbox('GatPoly', h, xp, ysb - ph, pg[1], ysb + ph)
      cnt(h, xp, ysb)
      m1c(h, xp, ysb - min_m1_len / 2, ysb + min_m1_len / 2)
      v1(h, xp, ysb, m1: nil, m2: nil)
      m2w(h, xs, lo, xs, ysb)
      m2w(h, xs, ysb, xp, ysb)
      e = R['V1_a'] / 2 + R['M2_c1']
      hbox('Metal2', h, xs - e, lo - R['M2_a'] / 2, xs + e, lo + R['M2_a'] / 2)
      hbox('Metal2', h, xp - R['M2_a'] / 2, ysb - e, xp + R['M2_a'] / 2, ysb + e)
      @sb_lo = ysb
    end

    def upper_routing
      h = :upper
      lo = @lo
      n3 = @n3
      g = n3.gates
      t = ->(i) { T['metal2_tracks']['lower'][i] }   # half-local track y (the upper ones mirror these)
      [[@un, 0], [@un, 2], [@n3, 0], [@n3, 4], [@ur, 1], [@up2, 2]].each { |c, j| rail_of(c, j) }
      join_strips(@un, 1, @up1, 1)                   # abn
      join_strips(@ur, 2, @up2, 5)                   # te
      join_gates(@un, 0, @up1, 0)                    # A
      join_gates(@un, 2, @up2, 0)                    # MNSI -> MPSIa (SLEEP)
      join_gates(@ur, 0, @up2, 3)                    # MNEC -> MPHa (SLEEP)
      join_gates(@ur, 1, @up2, 4)                    # TE_B
      # SLEEP: MNNC's gate rises beside MPN to a bar over the PMOS row joining every long gate
      s1 = @un.gates[1]
      yb0 = D['p_y1'] + R['Gat_d']
      yb1 = yb0 + R['Gat_a']
      hbox('GatPoly', h, s1[1], rowspan(:n, s1[3])[1], s1[2], yb1)
      hbox('GatPoly', h, s1[1], yb0, @up2.gates[3][2], yb1)
      # ---- output stack (NMOS): X riser to its Via1, te pad above it, abn bar above that
      xx = @xx
      top = rowspan(:n, n3.gates[0][3])[1]
      m1c(h, xx, (D['n_y0'] + top) / 2, lo + vl)
      v1(h, xx, lo, m1: :v, m2: nil)
      island(h, xx, lo, wide: true)
      @x_hi = lo
      yte = lo + vl + R['M1_b'] + sw / 2
      yte = Romux.snap(yte, R['grid'])
      hbox('GatPoly', h, g[1][1], yte - ph, g[2][2], yte + ph)
      [1, 2].each { |i| hbox('GatPoly', h, g[i][1], top, g[i][2], yte) }
      cnt(h, xx, yte)
      xv = xx + c_a / 2 + R['V1_a'] / 2 + R['Cnt_b'] / 4
      xv = Romux.snap(xv, R['grid'])
      hbox('Metal1', h, xx - c_a / 2 - R['M1_c1'], yte - sw / 2, xv + vl, yte + sw / 2)
      v1(h, xv, yte, m1: :h, m2: :h)
      ytr = t[2]                                     # te and abn Metal2 track
      m2w(h, xv, yte, xv, ytr)
      # abn bar and pad (left, over the VSS strip) on the te/abn track
      ya0 = yte + ph + R['Gat_b']
      ya1 = ya0 + R['Gat_a']
      xap = n3.strips[0][1]
      hbox('GatPoly', h, xap - ph, ya0, g[3][2], ya1)
      [0, 3].each { |i| hbox('GatPoly', h, g[i][1], top, g[i][2], ya1) }
      pbox(h, xap, ytr)
      hbox('GatPoly', h, xap, ytr - ph, g[0][2], ytr + ph)
      cnt(h, xap, ytr)
      m1c(h, xap, ytr - min_m1_len / 2, ytr + min_m1_len / 2)
      v1(h, xap, ytr, m1: nil, m2: :h)
      xab = @up1.strips[1][1]
      v1(h, xab, ytr, m1: :v, m2: :h)
      m2w(h, xab, ytr, xap, ytr)
      # te Metal2: the pad's Via1 -> track -> MNEC's te riser -> MPE's te strip
      xe = @ur.strips[0][1]
      strip_to(@ur, 0, ytr + vl)
      v1(h, xe, ytr, m1: :v, m2: nil)
      xtc = @up2.strips[5][1]
      v1(h, xtc, ytr, m1: :v, m2: nil)
      m2w(h, xv, ytr, xtc, ytr)
      e = R['V1_a'] / 2 + R['M2_c1']
      hbox('Metal2', h, xtc - e, ytr - R['M2_a'] / 2, xtc + e, ytr + R['M2_a'] / 2)
      # te strap foot on the track, over the lower te pad
      xt = @te_lo[0]
      v = R['V2_a'] / 2
      hbox('Via2', h, xt - v, ytr - v, xt + v, ytr + v)
      @te_hi = ytr
      # ---- vv Metal2 on track 3 (MPN's vv strip to the header/MPE vv strip)
      yvv = t[3]
      [@up1.strips[0][1], @up2.strips[4][1]].each { |x| v1(h, x, yvv, m1: :v, m2: :h) }
      m2w(h, @up1.strips[0][1], yvv, @up2.strips[4][1], yvv)
      # ---- sb: MPSI's sb strip down, MNSI's sb strip up, joined on the lowest Via1 row
      xsp = @up2.strips[0][1]
      xsn = @un.strips[3][1]
      strip_to(@up2, 0, lo - sw / 2)
      strip_to(@un, 3, lo + sw / 2)
      hbox('Metal1', h, xsp - sw / 2, lo - sw / 2, xsn + sw / 2, lo + sw / 2, tag: 'wire:sb')
      xsb = @a_lo[0] + R['M3_a'] + R['Mn_b']
      raise "#{@name}: sb strap off its link" unless xsb.between?(xsp, xsn)
      v1(h, xsb, lo, m1: nil, m2: nil)
      @sb_x = xsb
      @sb_hi = island(h, xsb, lo)
      # ---- input pins on the two innermost tracks, pads between them
      y0 = via_reach(t[0], false)
      y1 = via_reach(t[1], true)
      ym = (t[0] + t[1]) / 2
      # A: pad left of MNN/MPN's gate, over the VSS/vv column; strap foot on track 0
      ga = @un.gates[0]
      xa = grid_at_or_above(ga[1] - ph)
      hbox('GatPoly', h, xa - ph, ym - ph, [xa + ph, ga[1]].max, ym + ph)
      cnt(h, xa, ym)
      m1c(h, xa, y0, y1)
      pin('A', xa, *[yy(h, y0), yy(h, y1)].sort)
      v1(h, xa, lo, m1: :v, m2: nil)
      @a_hi = [xa, island(h, xa, lo)]
      # TE_B: pad left of the gate, the pin column on the grid left of it
      gt = @ur.gates[1]
      xc = @ur.gates[0][2] + R['Gat_b'] + ph
      xpin = (xc / T['pins']['x_grid']).floor * T['pins']['x_grid']
      hbox('GatPoly', h, xc - ph, ym - ph, gt[1], ym + ph)
      cnt(h, xc, ym)
      hbox('Metal1', h, xpin - sw / 2, y0, xc + c_a / 2, y1)
      pin('TE_B', xpin, *[yy(h, y0), yy(h, y1)].sort)
      # SLEEP: a poly column down from the header's first gate to a pad on the pin grid
      gh = @up2.gates[2]
      xsl = grid_at_or_above(gh[1] + ph)
      hbox('GatPoly', h, xsl - ph, ym - ph, xsl + ph, rowspan(:p, gh[3])[0])
      cnt(h, xsl, ym)
      m1c(h, xsl, y0, y1)
      pin('SLEEP', xsl, *[yy(h, y0), yy(h, y1)].sort)
    end

    # Metal3 straps across the VDD line (cell coordinates)
    def straps
      up = ->(y) { H - y }
      m3(@xx, @x_lo, @xx, up.call(@x_hi))
      m3(@te_lo[0], @te_lo[1], @te_lo[0], up.call(@te_hi))
      m3(@sb_x, @sb_lo, @sb_x, up.call(@sb_hi))
      v = R['V2_a'] / 2
      box('Via2', @sb_x - v, @sb_lo - v, @sb_x + v, @sb_lo + v)     # on the lower sb Metal2
      xa, ya = @a_hi
      m3(xa, up.call(ya), xa, MID)
      m3(xa, MID, @a_lo[0], MID)
      m3(@a_lo[0], MID, @a_lo[0], @a_lo[1])
    end
  end

  CELLS << [PgTBufN, 'romux_pgtbufn_1', [1]]
  CELLS << [PgTBufN, 'romux_pgtbufn_2', [2]]
end
