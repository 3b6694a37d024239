# romux_aoimux2_<drive>: X = S ? A1 : A0, an AOI22 (y = !(A0 !S + A1 S)) and an output inverter.
#
# Lower half: the AOI22 in one row of shared diffusion, gates continuous N to P:
#   N: VSS -sb- n0 -A0- y -S- n1 -A1- VSS        P: p -sb- VDD -A0- p -S- y -A1- p
# (INNER: the second pair's gate beside y; fsmux2 keeps A1 there, N y -A1- n1 -S- VSS.)
# The only N strip that leaves its row is y (a narrow riser); every gate pad sits in the
# channel beside its gate, shifted (pad_off) into the free column on its far side, so pads
# and pins clear the riser. p is joined by a Metal1 bar above the P row; the VDD strip is
# then reached by Metal2 from the rail. A0, S and A1 pins are in the lower half (the
# outer gate's pin on its pad; S's on the grid column right of its pad).
# Upper half: select inverter [sb, S, VDD|VSS] and output inverter [X, y, VDD|VSS] (its
# ng_out fingers share the X strips); only X has a pin there, so Metal2 crosses the VDD
# line for sb, S (left of X's landings, straight to its upper pad) and y (right of X),
# and every X track is free. With A1 inner (fsmux2) the A1 pin is a free upper column left
# of the inverters and Metal2 crosses for sb, S, A1 and y.
require_relative '../../layout/lib/romux_compact_mux2'

module Romux
  class AOIMux2 < CompactCell
    FAMILY = 'aoimux2'
    K = 1                                   # gates per logical input (fsmux2: 2, in series)
    AOI_N = %w[MNA0 MNB0 MNA1 MNB1].freeze
    AOI_P = %w[MPA0 MPB0 MPA1 MPB1].freeze
    SEL = %w[MNS MPS].freeze
    OUT = %w[MNO MPO].freeze
    # the second AOI pair's gate on the y side (third column, pad a1x); the other sits by the
    # rail strip (fourth column, pad sx). S inner: S crosses the VDD line left of the output
    # inverter straight to its upper pad, A1's pin sits on its pad and the upper half keeps
    # no input pin (the X pin's tracks stay free)
    INNER = 'S'

    def devices
      d = @dv
      c = self.class
      @l = d[c::AOI_N[0]][:l]
      (c::AOI_N + c::AOI_P + c::SEL).each do |m|
        raise "#{@name}: #{m} is drawn in one finger" unless d[m][:ng] == 1
        raise "#{@name}: #{m} length differs from the row's" unless d[m][:l] == @l
      end
      @wn = d[c::AOI_N[0]][:w]
      @wp = d[c::AOI_P[0]][:w]
      c::AOI_N.each { |m| raise "#{@name}: AOI N widths differ" unless d[m][:w] == @wn }
      c::AOI_P.each { |m| raise "#{@name}: AOI P widths differ" unless d[m][:w] == @wp }
      @ng = d[c::OUT[0]][:ng]
      raise "#{@name}: N and P output fingers differ" unless d[c::OUT[1]][:ng] == @ng
    end

    def k
      self.class::K
    end

    def stacked?
      k > 1 && @ng > 1
    end

    # contact-to-gate distance in the AOI row: a strip whose contact sits below a narrow P
    # row widens its Activ there (dog-bone), which needs Gat_d + Cnt_c
    def cgap
      @wp < 2 * land + R['Cnt_c'] + R['Cnt_a'] || @wn < R['Cnt_a'] + 2 * R['Cnt_c'] - 1e-9 ? R['Gat_d'] + R['Cnt_c'] : R['Cnt_f']
    end

    # the select inverter row's contact-to-gate distance: Gat_d + Cnt_c when its gates are
    # narrower than a contactable strip (dog-bone strips), else Cnt_f
    def sgap
      w = [@dv[self.class::SEL[0]][:w], @dv[self.class::SEL[1]][:w]].min
      w < R['Cnt_a'] + 2 * R['Cnt_c'] - 1e-9 ? R['Gat_d'] + R['Cnt_c'] : R['Cnt_f']
    end

    def narrow_gap
      D['strip_w'] / 2 + R['M1_b'] + R['Cnt_a'] / 2    # a pad beside a narrow riser
    end

    # the AOI row: per logical input K gates in series (nil between them)
    def aoi_gates
      (%w[sb A0] + [inner, outer]).flat_map { |g| [g] * k }
    end

    def s_inner?
      self.class::INNER == 'S'
    end

    def inner
      self.class::INNER
    end

    def outer
      s_inner? ? 'A1' : 'S'
    end

    # the band along each side edge that must be mirror-symmetric about the VDD line
    def edge_band
      T['template_check']['edge_rules'].map { |k| R.fetch(k) }.max
    end

    def aoi_diffs(main)
      main.each_with_index.flat_map { |n, i| i.zero? ? [n] : [nil] * (k - 1) + [n] }
    end

    def main(i)
      i * k
    end

    def placement
      m2p = R['M2_a'] + R['M2_b']
      nd = aoi_diffs(['VSS', :open, 'y', :open, 'VSS'])
      xs = row_xs(0.0, @l, nd, cgap: cgap)
      off = ->(i) { xs[main(i)] }
      gr = ->(gi) { xs[gi] + (nd[gi].nil? ? R['Gat_b'] : R['Cnt_a'] + 2 * cgap) / 2 }
      # A0 pad: right of sb's gates by a poly space, left of the y riser by narrow_gap; the
      # first grid column that allows it with the row's left end clear of the cell edge
      lo_off = gr.(k - 1) + @l + R['Gat_b'] + D['pad'] / 2
      hi_off = off.(2) - narrow_gap
      s0min = [head + [edge_clear, edge_band].max, R['M2_b'] / 2 + R['M2_a'] / 2 + m2p - off.(1)].max
      # the A0 pad may sit right of its pin column (pad and pin Metal1 overlap by at least half
      # a strip), so the pin keeps the grid while the row keeps the edge band clear
      @s0 = s0min
      @a0x = snap_up(@s0 + lo_off - D['strip_w'] / 2, grid)
      @s0 = [@s0, @a0x - hi_off].max
      @a0p = [@a0x, @s0 + lo_off].max
      raise "#{@name}: no grid column for the A0 pin" if @a0p > @s0 + hi_off + 1e-9
      @lxall = xs.map { |x| x + @s0 }
      @lx = (0..4).map { |i| @lxall[main(i)] }
      @gxl = ->(gi) { gr.(gi) + @s0 }
      @sbv = @lx[1] - m2p                       # sb Metal2 column
      csb = (@gxl.(0) + @gxl.(k - 1) + @l) / 2
      @sbx = [@a0p - D['pad'] - R['Gat_b'], @a0x - D['strip_w'] - R['M1_b'], csb].min
      @a1x = @lx[2] + narrow_gap
      @sx = snap_up([@a1x + D['pad'] + R['Gat_b'], @gxl.(3 * k - 1) + @l + R['Gat_b'] + D['pad'] / 2].max, grid)
      # upper: the A1 pin on the first grid column, the select inverter's sb strip one
      # Metal1 space right of it; the output inverter's first X strip on the grid
      @a1pin = grid
      u0min = @a1pin + D['strip_w'] + R['M1_b']
      @sd = ['sb'] + [nil] * (k - 1) + ['VSS']
      su = row_xs(0.0, @l, @sd, cgap: sgap)
      gap = 2 * head + R['Act_b']
      # output fingers: X and rail strips alternate, a rail strip last (the y pad beyond it)
      if stacked?
        # split output fingers share their series nodes: X -y- no -y- VSS -y- no -y- X ...,
        # the no (po) strips joined by a channel bar over the rail strip between them
        @od = (0..2 * @ng).map { |i| %w[X no VSS no][i % 4] }
      else
        main = (0..@ng).map { |f| (f + @ng).odd? ? 'X' : 'VSS' }
        @od = main.each_with_index.flat_map { |n, i| i.zero? ? [n] : [nil] * (k - 1) + [n] }
      end
      rx = row_xs(0.0, @l, @od)
      ix = @od.index('X')
      @xo = snap_up(u0min + su.last + gap + rx[ix], grid) - rx[ix]
      @u0 = @xo - gap - su.last
      @u1 = @u0 + su.last
      @ox = rx.map { |x| x + @xo }
      @xpin = @ox[ix]
      ends = @od.last == 'X' ? narrow_gap + R['Cnt_a'] / 2 + D['pad'] / 2 + R['Gat_b'] / 2 : head + edge_clear
      self.width = [@lx[4] + head + edge_clear, @ox.last + ends].max
      # y pad (upper) and y Metal2 column: the pad (on its gate's own poly) and the column's
      # landings stay out of the edge band, which must read the same in both halves
      @ypx = @width - edge_band - D['pad'] / 2
      @svx = @ypx - m2p                                 # S Metal2 column
      # S's Via1 beside A1's without M2.b (narrowest cell): S takes its Via1 on its pin and
      # joins its column one track up, the y landing turned vertical to clear that jog
      @s_jog = @svx - @a1x < 2 * (R['V1_a'] / 2 + R['M2_c1']) + R['M2_b'] - 1e-9
      @spx = ((@xo - D['strip_w'] - R['M1_b']) / grid + 1e-9).floor * grid  # upper S pad
    end

    def routing
      lower
      upper
      cross
    end

    def gis(j)
      (j * k...(j + 1) * k).to_a
    end

    def lower
      lo = :lower
      yp = via_low                                    # pad row / lowest Via1
      pin_lo = trk(0) - land
      pin_hi = trk(1) + land
      jy0 = pin_hi + R['M1_b']                        # y jog above the pins
      jy1 = jy0 + D['strip_w']
      @yv2 = jy0 + land                               # Via1 row of the VDD and y P strips
      pn = aoi_diffs(['VSS', :open, 'y', :open, 'VSS'])
      pp = aoi_diffs(%w[p VDD p y p])
      top1 = { n: 1 }
      @n = row(:n, lo, @s0, @wn, @l, aoi_gates, pn, name: 'AN', cgap: cgap,
               cont: { main(2) => { narrow: true } })
      @p = row(:p, lo, @s0, @wp, @l, aoi_gates, pp, name: 'AP', cgap: cgap,
               cont: { main(0) => (k == 1 ? { n: 2 } : top1), main(1) => { at: @yv2 }, main(2) => top1,
                       main(3) => { at: @yv2 }, main(4) => top1 })
      aoi_gates.each_index { |gi| join_gate(@n, @p, gi) }
      [0, 4].each { |i| rail_strip(@n, @lx[i], @n.m1[main(i)]) }
      # p: bar above the P row, M1.e under the VDD rail
      bt = MID - T['rails']['width'] / 2 - R['M1_e']
      [0, 2, 4].each { |i| v1(lo, @lx[i], @p.m1[main(i)][0], bt) }
      h1(lo, bt - D['strip_w'] / 2, @lx[0] - D['strip_w'] / 2, @lx[4] + D['strip_w'] / 2, tag: 'wire:p')
      # VDD strip by Metal2 from the rail
      hvia(lo, @lx[1], @yv2)
      v1(lo, @lx[1], @yv2 - land, @yv2 - land + min_m1_len)
      m2col(@lx[1], @yv2, MID)
      via(@lx[1], MID, dir: :v)
      # y: narrow riser from the N strip, jog above the pins to the P strip and the y column
      v1(lo, @lx[2], @n.m1[main(2)][0], jy1, narrow: true, tag: 'wire:y')
      hbox('Metal1', lo, @lx[2] - R['Cnt_a'] / 2, jy0, @ypx + D['strip_w'] / 2, jy1, tag: 'wire:y')
      hvia(lo, @ypx, @yv2, dir: :v)
      # pads
      cpads(@n, gis(0), @sbx, yp, 'sb')
      cpads(@n, gis(1), @a0p, yp, 'A0')
      cpads(@n, gis(2), @a1x, yp, inner)
      cpads(@n, gis(3), @sx, yp, outer)
      v1(lo, @a0x, pin_lo, pin_hi); hpin(lo, 'A0', @a0x, pin_lo, pin_hi)
      v1(lo, @sx, pin_lo, pin_hi); hpin(lo, outer, @sx, pin_lo, pin_hi)
      hvia(lo, @sbv, yp)
      hvia(lo, @a1x, yp)
      if s_inner?
        # S pin: the first grid column right of its pad, joined by a bar on the pad row
        @s3pin = snap_up(@a1x, grid)
        hbox('Metal1', lo, @a1x, yp - land, @s3pin, yp + land)
        v1(lo, @s3pin, pin_lo, pin_hi); hpin(lo, 'S', @s3pin, pin_lo, pin_hi)
      elsif @s_jog
        hvia(lo, @sx, yp, dir: :v)
      else
        hvia(lo, @svx, yp)
        hbox('Metal1', lo, @sx, yp - land, @svx, yp + land)
      end
      [@sbv, @a1x].each { |x| v1(lo, x, yp + land - min_m1_len, yp + land) }
      @yp = yp
    end

    def upper
      up = :upper
      d = @dv
      sel, out = self.class::SEL, self.class::OUT
      @sn = row(:n, up, @u0, d[sel[0]][:w], @l, ['S'] * k, @sd, name: 'SN', cgap: sgap)
      @spr = row(:p, up, @u0, d[sel[1]][:w], @l, ['S'] * k, @sd.map { |n| n == 'VSS' ? 'VDD' : n }, name: 'SP', cgap: sgap)
      og = ['y'] * (k * @ng)
      rails2 = @od.each_index.select { |i| @od[i] == 'VSS' }.to_h { |i| [i, { n: 2 }] }
      rails1 = stacked? ? rails2.transform_values { { n: 1 } } : {}
      @on = row(:n, up, @xo, d[out[0]][:w] / @ng, @l, og, @od, name: 'ON', cont: rails1)
      @op = row(:p, up, @xo, d[out[1]][:w] / @ng, @l, og, @od.map { |n| { 'VSS' => 'VDD', 'no' => 'po' }[n] || n },
                name: 'OP', cont: rails2)
      k.times { |gi| join_gate(@sn, @spr, gi) }
      og.each_index { |gi| join_gate(@on, @op, gi) }
      rail_strip(@sn, @u1, @sn.m1[@sd.size - 1]); rail_strip(@spr, @u1, @spr.m1[@sd.size - 1])
      v1(up, @u0, @sn.m1[0][0], @spr.m1[0][1], tag: 'wire:sb')
      xs = []
      @od.each_with_index do |n, i|
        next if n.nil?
        x = @ox[i]
        if n == 'X'
          v1(up, x, @on.m1[i][0], @op.m1[i][1], tag: xs.empty? ? 'wire:X' : nil)
          xs << x
        elsif n == 'no'
          next
        else
          rail_strip(@on, x, @on.m1[i]); rail_strip(@op, x, @op.m1[i])
        end
      end
      ix = @od.index('X')
      hpin(up, 'X', @xpin, @on.m1[ix][0], @op.m1[ix][1])
      # X strips of several fingers: a Metal1 bar in the channel above the y pad row
      if stacked?
        sw = D['strip_w']
        ni = @od.each_index.select { |i| @od[i] == 'no' }
        nb0 = @on.m1[ni[0]][1] - R['M1_c1']
        nb1 = nb0 + sw
        hbox('Metal1', up, @ox[ni.first] - sw / 2, nb0, @ox[ni.last] + sw / 2, nb1, tag: 'wire:no')
        xb0 = nb1 + R['M1_b']
        hbox('Metal1', up, xs.first - sw / 2, xb0, xs.last + sw / 2, xb0 + sw, tag: 'wire:X')
        pb0 = xb0 + sw + R['M1_b']
        hbox('Metal1', up, @ox[ni.first] - sw / 2, pb0, @ox[ni.last] + sw / 2, pb0 + sw, tag: 'wire:po')
        ni.each { |i| v1(up, @ox[i], pb0, @op.m1[i][0] + R['M1_c1']) }
      elsif xs.size > 1
        h1(up, trk(1), xs.first - D['strip_w'] / 2, xs.last + D['strip_w'] / 2, tag: 'wire:X')
      end
      # S pad of the select inverter (track row trk(1))
      @sy = trk(1)
      cpads(@sn, (0...k).to_a, @spx, @sy, 'S')
      v1(up, @spx, @sy + land - min_m1_len, @sy + land)
      # y pad: beyond the last output strip, every finger gate joined by a poly bar
      cpads(@on, [og.size - 1], @ypx, @yp, 'y')
      v1(up, @ypx, @yp + land - min_m1_len, @yp + land)
      if og.size > 1
        pd = D['pad'] / 2
        hbox('GatPoly', up, @on.gates.first[1], @yp - pd, @on.gates.last[2], @yp + pd)
      end
      return if s_inner?
      pin_lo = trk(0) - land
      v1(up, @a1pin, pin_lo, T['pins']['y_extent'][1])
      hpin(up, 'A1', @a1pin, pin_lo, T['pins']['y_extent'][1])
    end

    # Metal2 across the VDD line (cell coordinates)
    def cross
      yl = @yp
      ya1 = H - trk(2)
      ysb = H - trk(3)
      ys = H - @sy
      m2col(@sbv, yl, ysb, tag: 'm2:sb')
      m2row(ysb, @sbv, @u0, tag: 'm2:sb')
      via(@u0, ysb)
      # A1 leaves its pad sideways at once, so its column and row keep a Via1 landing and
      # an M2 space away from the X pin's track crossings
      keep = R['V1_a'] / 2 + R['M2_c1'] + R['M2_b'] + R['M2_a'] / 2   # X's Via1 landing to a column
      if s_inner?
        # S: from its pad (Via1 at a1x) sideways on the pad row to a column left of X's
        # landings and no further right than its upper pad, straight up to that pad
        xj = [@xpin - keep, @a1x, @spx].min
        m2box(xj - R['M2_a'] / 2, yl - land, @a1x + R['M2_a'] / 2, yl + land, tag: 'm2:S')
        m2col(xj, yl, ys, tag: 'm2:S')
        m2row(ys, @spx, xj, tag: 'm2:S')
        via(@spx, ys, dir: :v)
        m2col(@ypx, @yv2, H - @yp, tag: 'm2:y')
        via(@ypx, H - @yp, dir: :v)
        return
      end
      # S's column right of X blocks X's tracks below its top when closer than keep: S then
      # crosses X on the lowest upper track (which X gives up) and climbs to its pad left of X
      xs = @xpin - keep
      m2p = R['M2_a'] + R['M2_b']
      # ... when A1's column then still clears sb's landing and the VDD column on its left
      room = xs - m2p - R['M2_a'] / 2 - R['M2_b'] >= [@u0 + R['V1_a'] / 2 + R['M2_c1'], @lx[1] + R['M2_a'] / 2].max - 1e-9
      s_low = @svx - @xpin < keep - 1e-9 && room
      xj = s_low ? xs - m2p : @xpin - keep
      xj = [xj, @a1x].min
      m2box(xj - R['M2_a'] / 2, yl - land, @a1x + R['M2_a'] / 2, yl + land, tag: 'm2:A1')
      m2col(xj, yl, ya1, tag: 'm2:A1')
      m2row(ya1, @a1pin, xj, tag: 'm2:A1')
      via(@a1pin, ya1)
      if @s_jog
        ysj = trk(1)
        m2col(@sx, yl, ysj, tag: 'm2:S')
        m2row(ysj, @svx, @sx, tag: 'm2:S')
        yl = ysj
      end
      if s_low
        yx = H - trk(3)
        m2col(@svx, yl, yx, tag: 'm2:S')
        m2row(yx, xs, @svx, tag: 'm2:S')
        m2col(xs, yx, ys, tag: 'm2:S')
        via(xs, ys, dir: :v)
        hbox('Metal1', :upper, @spx, @sy - land, xs, @sy + land, tag: 'wire:S')
      else
        m2col(@svx, yl, ys, tag: 'm2:S')
        m2row(ys, @spx, @svx, tag: 'm2:S')
        via(@spx, ys)
      end
      m2col(@ypx, @yv2, H - @yp, tag: 'm2:y')
      via(@ypx, H - @yp, dir: :v)
    end
  end

  CELLS << [AOIMux2, 'romux_aoimux2_1', [1]]
  CELLS << [AOIMux2, 'romux_aoimux2_2', [2]]
  CELLS << [AOIMux2, 'romux_aoimux2_4', [4]]
end
