# romux_aoimux2_<drive>: X = S ? A1 : A0, an AOI22 (y = !(A0 !S + A1 S)) and an output inverter.
#
# Nothing but GatPoly crosses the VDD line (tech/template.yaml rail_bands: no Metal2+ or Via1+
# within rail_band_half of a rail line); each crossing is registered with vdd_cross, so the
# ntap is cut beside it.
# Lower half: the AOI22 in one row of shared diffusion, gates continuous N to P:
#   N: VSS -sb- n0 -A0- y -S- n1 -A1- VSS        P: p -sb- VDD -A0- p -S- y -A1- p
# (INNER: the second pair's gate beside y; fsmux2 keeps A1 there, N y -A1- n1 -S- VSS.)
# The VDD P strip runs straight up to its rail in Metal1; the three p strips are joined on
# Metal2 (a Via1 on each) below the VDD rail band, a Metal1 space above the y jog. y leaves
# the N row by a narrow riser and jogs above the pins, over the P y strip (contacted on the
# jog), to a pad right of the rows (S outer: to a pad above the lowered P row, below). A0's pad sits right of the sb gates (its pin on a grid
# column, pad and pin Metal1 overlapping), the inner input's pad beside the y riser (its pin
# the next grid column, joined by a bar on the pad row), the outer input's pad with its pin
# on it; all three pins are in the lower half. sb has no pad in this half.
# Crossings:
#   sb  the first sb gate runs on up, left of the upper rows, to a pad in the upper channel
#       (its other gates, fsmux2, joined to it by a poly bar in the lower channel)
#   S   an S gate runs on into the select inverter's, which stands right above it (the first;
#       S outer, the one beside the sb strip)
#   y   (S inner) a poly line right of the lower rows from the y pad up: the first output gate right of
#       the lower rows where there is one (drives 2 and 4), else a line right of the upper
#       rows (drive 1), joined to the output gates by their poly bar on the pad row. With S
#       inner (aoimux2) y cannot cross within the lower rows' span (y gates no lower device, and
#       a gap in the P row costs more than the ntap pieces leave), so drive 1 takes 7 sites: the
#       ntap piece right of the y cut must stay at Act.d, and the y line must clear the lower
#       row by Gat_d. The lowered P row below (S outer) needs a narrow P row: W 1.0 would leave
#       the VDD well.
# Upper half: select inverter [sb -S- VSS|VDD] and output inverter [VSS|VDD -y- X ...] share
# the rail strip (a stepped diffusion: the select rows are the narrower, and the shared strip
# keeps Gat_d + Cnt_c from S). sb's pad joins the sb strip's riser by a Metal1 bar; X strips
# are joined by risers (and a bar on a track row for several fingers); the X pin is the grid
# column nearest the first X strip, Metal1 joining the two. No Metal2 in the upper half.
# With S outer (fsmux2) the select inverter is [VSS -S-S- sb] (sb strip outermost) and the
# output row lies left of it on the shared rail strip; sb goes from its pad on Metal2 (upper
# track trk(1)) to the sb riser. y crosses over the lower P row (y_over?): the lower P row is
# lowered so that a y pad fits between its gates' end caps (Gat_b) and the VDD rail (M1_b);
# the P y strip's Metal1 runs on up from the y jog to that pad, the middle p strip (above the
# y riser) takes its contact at the p Metal2 row, and the y poly goes straight up from the pad
# into the output gate beside the rail strip. S crosses by the select gate beside the sb strip,
# so the cuts (sb, y, S) keep ntap pieces of Act.d between them and the rows need no extra room.
# Split output fingers of a forced stack (K > 1 with ng_out > 1) are not drawn.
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

    # S outer (fsmux2): y crosses the VDD line from a pad above the lower P row (the row lowered
    # to make room) straight up into the output gate beside the rail strip
    def y_over?
      !s_inner?
    end

    # the lowered lower P row (y_over?) is drawn as the lower half moved down by @pdy (half :plow)
    def yy(half, y)
      half == :plow ? y - @pdy : super
    end

    # a lower P row whose top edge is @pdy below p_y1 (cont at: given half-local)
    def low_prow(*args, cont: {}, **kw)
      c = cont.transform_values { |sp| sp[:at].is_a?(Numeric) ? sp.merge(at: sp[:at] + @pdy) : sp }
      r = row(:p, :plow, *args, cont: c, **kw)
      Row.new(r.kind, :lower, r.x0, r.x1, r.y0 - @pdy, r.y1 - @pdy, r.strips, r.gates, r.cy0 - @pdy, r.cy1 - @pdy,
              r.m1.transform_values { |(a, b)| [a - @pdy, b - @pdy] }, r.xs)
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
      raise "#{@name}: split output fingers of a forced stack are not drawn" if stacked?
      @pdy = 0.0
      nd = aoi_diffs(['VSS', :open, 'y', :open, 'VSS'])
      xs = row_xs(0.0, @l, nd, cgap: cgap)
      off = ->(i) { xs[main(i)] }
      gr = ->(gi) { xs[gi] + (nd[gi].nil? ? R['Gat_b'] : R['Cnt_a'] + 2 * cgap) / 2 }
      # A0 pad: right of sb's gates by a poly space, left of the y riser by narrow_gap; the
      # first grid column that allows it with the row's left end clear of the cell edge
      lo_off = gr.(k - 1) + @l + R['Gat_b'] + D['pad'] / 2
      hi_off = off.(2) - narrow_gap
      @s0 = head + [edge_clear, edge_band].max
      # the A0 pad may sit right of its pin column (pad and pin Metal1 overlap by at least half
      # a strip), so the pin keeps the grid while the row keeps the edge band clear
      @a0x = snap_up(@s0 + lo_off - D['strip_w'] / 2, grid)
      @s0 = [@s0, @a0x - hi_off].max
      @a0p = [@a0x, @s0 + lo_off].max
      raise "#{@name}: no grid column for the A0 pin" if @a0p > @s0 + hi_off + 1e-9
      @lxall = xs.map { |x| x + @s0 }
      @lx = (0..4).map { |i| @lxall[main(i)] }
      @gxl = ->(gi) { gr.(gi) + @s0 }
      gc = ->(gi) { @gxl.(gi) + @l / 2 }
      # inner pad beside the y riser; its pin the first grid column right of it; the outer pad
      # (its pin on it) a pad and a poly space right of the inner pad, clear of the inner pin
      @a1x = @lx[2] + narrow_gap
      @inpin = snap_up(@a1x, grid)
      @sx = snap_up([@a1x + D['pad'] + R['Gat_b'], @gxl.(3 * k - 1) + @l + R['Gat_b'] + D['pad'] / 2,
                     @inpin + D['strip_w'] + R['M1_b']].max, grid)
      # ---- upper half: the select inverter's gates continue the lower S gates across the VDD
      # line; the output inverter shares the select inverter's rail strip (a stepped
      # diffusion: the select rows are the narrower, so that strip keeps Gat_d + Cnt_c from S)
      @sgi = s_inner? ? gis(2) : gis(3)
      @cgs = R['Gat_d'] + R['Cnt_c']        # also what a narrow select row's dog-bone strips need
      @sd = ['sb'] + [nil] * (k - 1) + ['VSS']
      @sd = @sd.reverse unless s_inner?                # S outer: sb strip outermost
      su = row_xs(0.0, @l, @sd, cgap: @cgs)
      @u0 = @gxl.(@sgi.first) - (R['Cnt_a'] + 2 * @cgs) / 2
      @u1 = @u0 + su.last
      @usb, @uv = s_inner? ? [@u0, @u1] : [@u1, @u0]
      main = (0..@ng).map { |f| (f + @ng).odd? ? 'X' : 'VSS' }
      @od = main.each_with_index.flat_map { |n, i| i.zero? ? [n] : [nil] * (k - 1) + [n] }
      # the output row on the far side of the rail strip from S: right of it (S inner), left
      # of it (S outer, the select inverter then the outermost)
      if s_inner?
        @od = @od.reverse unless @od.first == 'VSS'
      else
        @od = @od.reverse unless @od.last == 'VSS'
      end
      rx = row_xs(0.0, @l, @od)
      @xo = s_inner? ? @uv : @uv - rx.last
      @ox = rx.map { |x| x + @xo }
      reg = ->(n) { n.nil? ? R['Gat_b'] : R['Cnt_a'] + 2 * R['Cnt_f'] }
      @ogc = (0...@od.size - 1).map { |i| @ox[i] + reg.(@od[i]) / 2 + @l / 2 }   # output gate centres
      # ---- the three crossings of the VDD line, all GatPoly: sb (the first sb gate run on up
      # to a pad in the upper channel), S (a lower S gate run on into the select inverter) and
      # y (a poly line right of the lower rows, from a pad at the y jog up to the output gates)
      @xsb = gc.(gis(0).first)
      @xs_cross = gc.(@sgi.first)
      lend = @lxall.last + head                        # lower rows' right end
      uend = [@ox.last, @u1].max + head                # upper rows' right end
      ulft = [@ox.first, @u0].min - head
      raise "#{@name}: the sb line meets the upper rows" if @xsb + @l / 2 + R['Gat_d'] > ulft + 1e-9
      if y_over?
        over_placement(gc, lend, uend)
        return
      end
      bound = lend + R['Gat_d'] + @l / 2
      @ygate = @ogc.index { |x| x >= bound - 1e-9 }
      @xy = @ygate ? @ogc[@ygate] : [bound, uend + R['Gat_d'] + @l / 2].max
      # the lower y pad: its Cont Cnt_e (and its poly Gat_d) right of the lower rows, its Metal1
      # a Metal1 space right of the outer pin
      @ypadx = [@xy, lend + R['Cnt_e'] + R['Cnt_a'] / 2, @sx + D['strip_w'] + R['M1_b']].max
      [@xsb, @xs_cross, @xy].each { |x| vdd_cross(x, @l) }
      self.width = [@xy + D['pad'] / 2 + edge_band, lend + [edge_clear, edge_band].max, uend + edge_band,
                    @sx + D['pad'] / 2 + edge_band, @ypadx + D['pad'] / 2 + edge_band,
                    @xy + @l / 2 + R['Gat_d'] + R['Act_a']].max
    end

    # y_over?: the y pad sits a Metal1 space below the VDD rail, the lower P row a poly space plus
    # an end cap below the pad; y crosses the VDD line straight up from the pad into the output
    # gate beside the rail strip (S outer: the output row left of it), S by the select gate
    # beside the sb strip, so the three ntap cuts keep Act.d pieces between them
    def over_placement(gc, lend, uend)
      raise "#{@name}: y over the lower P row is drawn with S outer" if s_inner?
      @ypy = MID - T['rails']['width'] / 2 - R['M1_b'] - R['Cnt_a'] / 2 - R['M1_c1']
      ptop = @ypy - D['pad'] / 2 - R['Gat_b'] - R['Gat_c']
      @pdy = D['p_y1'] - ptop
      low = T['nwell']['y0'] + R['NW_c']
      raise "#{@name}: the lowered P row leaves the VDD well" if ptop - [@wp, R['Cnt_a'] + 2 * R['Cnt_c']].max < low - 1e-9
      @ygate = @ogc.size - 1
      @xy = @ypadx = @ogc.last
      @xs_cross = gc.(@sgi.last)
      [@xsb, @xs_cross, @xy].each { |x| vdd_cross(x, @l) }
      self.width = [lend + [edge_clear, edge_band].max, uend + edge_band, @sx + D['pad'] / 2 + edge_band,
                    @xy + D['pad'] / 2 + edge_band].max
    end

    def routing
      lower
      upper
      cross
    end

    def gis(j)
      (j * k...(j + 1) * k).to_a
    end

    # a pad's Metal1 with a Via1 on it grown along the strip to M1.d
    def m1_area(half, x, y)
      v1(half, x, y - min_m1_len / 2, y + min_m1_len / 2)
    end

    def lower
      lo = :lower
      yp = via_low                                    # pad row
      pin_lo = trk(0) - land
      pin_hi = trk(1) + land
      jy0 = pin_hi + R['M1_b']                        # y jog above the pins
      jy1 = jy0 + D['strip_w']
      @yv2 = jy0 + land                               # the y P strip's contact
      pn = aoi_diffs(['VSS', :open, 'y', :open, 'VSS'])
      pp = aoi_diffs(%w[p VDD p y p])
      top1 = { n: 1 }
      top2 = k == 1 ? { n: 2 } : top1
      @n = row(:n, lo, @s0, @wn, @l, aoi_gates, pn, name: 'AN', cgap: cgap,
               cont: { main(2) => { narrow: true } })
      ypb = jy1 + R['M1_b'] + land
      # y_over?: the middle p strip (above the y riser) takes its contact at the p Metal2 row
      pc = { main(0) => top2, main(1) => top2, main(2) => y_over? ? { at: ypb } : top1,
             main(3) => { at: @yv2 }, main(4) => top1 }
      @p = if y_over?
             low_prow(@s0, @wp, @l, aoi_gates, pp, name: 'AP', cgap: cgap, cont: pc)
           else
             row(:p, lo, @s0, @wp, @l, aoi_gates, pp, name: 'AP', cgap: cgap, cont: pc)
           end
      aoi_gates.each_index { |gi| join_gate(@n, @p, gi) }
      [0, 4].each { |i| rail_strip(@n, @lx[i], @n.m1[main(i)]) }
      # the VDD strip straight up to the rail; p joined on Metal2 below the rail band, a
      # Metal1 space above the y jog
      rail_strip(@p, @lx[1], @p.m1[main(1)])
      [0, 2, 4].each do |i|
        m = @p.m1[main(i)]
        v1(lo, @lx[i], [ypb - land, m[0]].min, [m[1], ypb - land + min_m1_len].max)
        hvia(lo, @lx[i], ypb, dir: :h)
      end
      m2row(ypb, @lx[0], @lx[4], tag: 'm2:p')
      # y: narrow riser from the N strip, jog above the pins over the P strip to the y pad
      v1(lo, @lx[2], @n.m1[main(2)][0], jy1, narrow: true, tag: 'wire:y')
      sw = D['strip_w'] / 2
      if y_over?
        # y_over?: on up the P y strip to the pad row below the VDD rail, back to the pad
        m = R['Cnt_a'] / 2 + R['M1_c1']
        hbox('Metal1', lo, @lx[2] - R['Cnt_a'] / 2, jy0, @lx[3] + sw, jy1, tag: 'wire:y')
        v1(lo, @lx[3], jy0, @ypy + m, tag: 'wire:y')
        hbox('Metal1', lo, @xy - sw, @ypy - m, @lx[3] + sw, @ypy + m, tag: 'wire:y')
        pad(lo, @xy, @ypy, 'y')
      else
        hbox('Metal1', lo, @lx[2] - R['Cnt_a'] / 2, jy0, @ypadx + sw, jy1, tag: 'wire:y')
        @ypy = (jy0 + jy1) / 2
        pad(lo, @ypadx, @ypy, 'y')
        hbox('GatPoly', lo, @xy - @l / 2, @ypy - D['pad'] / 2, @ypadx, @ypy + D['pad'] / 2) if @ypadx > @xy + 1e-9
      end
      # sb: its gates joined in the channel (no pad: the first runs on up to the upper half)
      if k > 1
        g0 = @n.gates[gis(0).first]
        g1 = @n.gates[gis(0).last]
        hbox('GatPoly', lo, g0[1], yp - @l / 2, g1[2], yp + @l / 2)
      end
      # pads and pins
      cpads(@n, gis(1), @a0p, yp, 'A0')
      cpads(@n, gis(2), @a1x, yp, inner)
      cpads(@n, gis(3), @sx, yp, outer)
      v1(lo, @a0x, pin_lo, pin_hi); hpin(lo, 'A0', @a0x, pin_lo, pin_hi)
      v1(lo, @sx, pin_lo, pin_hi); hpin(lo, outer, @sx, pin_lo, pin_hi)
      # inner pin: the first grid column right of its pad, joined by a bar on the pad row
      hbox('Metal1', lo, @a1x, yp - land, @inpin, yp + land)
      v1(lo, @inpin, pin_lo, pin_hi); hpin(lo, inner, @inpin, pin_lo, pin_hi)
      @yp = yp
    end

    def upper
      up = :upper
      d = @dv
      sel, out = self.class::SEL, self.class::OUT
      @sn = row(:n, up, @u0, d[sel[0]][:w], @l, ['S'] * k, @sd, name: 'SN', cgap: @cgs)
      @spr = row(:p, up, @u0, d[sel[1]][:w], @l, ['S'] * k, @sd.map { |n| n == 'VSS' ? 'VDD' : n }, name: 'SP', cgap: @cgs)
      og = ['y'] * (k * @ng)
      rails2 = @od.each_index.select { |i| @od[i] == 'VSS' }.to_h { |i| [i, { n: 2 }] }
      @on = row(:n, up, @xo, d[out[0]][:w] / @ng, @l, og, @od, name: 'ON')
      @op = row(:p, up, @xo, d[out[1]][:w] / @ng, @l, og, @od.map { |n| n == 'VSS' ? 'VDD' : n },
                name: 'OP', cont: rails2)
      k.times { |gi| join_gate(@sn, @spr, gi) }
      og.each_index { |gi| join_gate(@on, @op, gi) }
      iv = @sd.index('VSS')
      ib = @sd.index('sb')
      rail_strip(@sn, @uv, @sn.m1[iv]); rail_strip(@spr, @uv, @spr.m1[iv])
      v1(up, @usb, @sn.m1[ib][0], @spr.m1[ib][1], tag: 'wire:sb')
      xs = []
      @od.each_with_index do |n, i|
        next if n.nil?
        x = @ox[i]
        if n == 'X'
          v1(up, x, @on.m1[i][0], @op.m1[i][1], tag: xs.empty? ? 'wire:X' : nil)
          xs << x
        else
          rail_strip(@on, x, @on.m1[i]); rail_strip(@op, x, @op.m1[i])
        end
      end
      # X strips of several fingers: a Metal1 bar in the channel
      h1(up, trk(1), xs.first - D['strip_w'] / 2, xs.last + D['strip_w'] / 2, tag: 'wire:X') if xs.size > 1
      # select gates in series: joined in the channel (the first runs on down across the VDD line)
      if k > 1
        hbox('GatPoly', up, @sn.gates.first[1], @yp - @l / 2, @sn.gates.last[2], @yp + @l / 2)
      end
      sw = D['strip_w'] / 2
      # output gates (and the y line when it is none of them) joined by a poly bar on the pad row
      pd = D['pad'] / 2
      hbox('GatPoly', up, @on.gates.first[1], @yp - pd, [@on.gates.last[2], @xy + @l / 2].max, @yp + pd)
      # X pin: the grid column nearest the first X strip, Metal1 joining them
      x0 = xs.first
      @xpin = [(x0 / grid + 1e-9).floor * grid, snap_up(x0, grid)].uniq.min_by { |g| (g - x0).abs }
      ix = @od.index('X')
      hbox('Metal1', up, [x0, @xpin].min - sw, @on.m1[ix][0], [x0, @xpin].max + sw, @op.m1[ix][1], tag: 'wire:X')
      hpin(up, 'X', @xpin, @on.m1[ix][0], @op.m1[ix][1])
    end

    # the GatPoly crossings of the VDD line (cell coordinates) and their upper ends
    def cross
      l2 = @l / 2
      py = D['p_y1']
      pl = py - @pdy                                   # the lower P row's top (y_over?: lowered)
      # S: the lower S gate on into the select inverter's
      box('GatPoly', @xs_cross - l2, pl, @xs_cross + l2, H - py)
      # sb: the first sb gate up to a pad in the upper channel, to the select inverter's sb strip
      ysb = s_inner? ? @yp : trk(1)
      box('GatPoly', @xsb - l2, pl, @xsb + l2, H - ysb)
      pad(:upper, @xsb, ysb, 'sb')
      if s_inner?
        h1(:upper, ysb, @xsb, @usb, tag: 'wire:sb')
      else
        hvia(:upper, @xsb, ysb, dir: :h)
        m1_area(:upper, @xsb, ysb)
        hvia(:upper, @usb, ysb, dir: :h)
        m2row(H - ysb, @xsb, @usb, tag: 'm2:sb')
      end
      # y: from its lower pad up to an output gate, or to the output gates' poly bar
      ylo = @ypy - D['pad'] / 2
      box('GatPoly', @xy - l2, ylo, @xy + l2, H - (@ygate ? py : @yp))
    end
  end

  CELLS << [AOIMux2, 'romux_aoimux2_1', [1]]
  CELLS << [AOIMux2, 'romux_aoimux2_2', [2]]
  CELLS << [AOIMux2, 'romux_aoimux2_4', [4]]
end
