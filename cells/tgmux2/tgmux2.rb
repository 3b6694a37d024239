# romux_tgmux2_<drive>: X = S ? A1 : A0 with two CMOS transmission gates.
#
# Nets cross the VDD line in GatPoly only (tech/template.yaml rail_bands): three poly lines, each
# registered with vdd_cross so the ntap is cut around it. No Metal2 or Via1 lies in a rail band;
# the two Metal2 jumpers sit on the track nearest each half's VSS rail.
#
# Lower half: both input inverters and both TGs. The N row is one island; the P row is two islands
# with the m crossing's poly line (x_m) in the gap between them:
#   N: VSS -A0- a0b -sb- m -S- a1b -A1- VSS      (one m strip at x_m, its diffusion wide)
#   P: VDD -A0- a0b -S- m ]  [ m -sb- a1b -A1- VDD
# The N row's other strips and its gates share the P islands' x; the A0 and A1 gates run from N to
# P, their pads and pins on the grid columns beside the row ends. x_m is placed so the lower rows
# keep the side-edge band (template_check edge_rules) clear.
# Upper half: the select inverter and the first output finger share their rail strip; the Activ
# steps to the output width past that strip's contact:
#   N: sb -S- VSS -m- X   [ VSS -m- X -m- VSS ... ]
#   P: sb -S- VDD -m- X   [ VDD -m- X -m- VDD ... ]
# (bracketed: output fingers 2..ng_out, one island right of the sb poly line).
# Crossings: S is the select inverter's gate run on through the VDD line into MPT0's gate; sb runs
# up from MPT1's gate past the end of the upper left island to a pad in the upper channel; m is
# the output gate run down between the lower P islands to a pad (the only Cont on m's poly, tagged
# cont:m:pad) on the Metal1 that joins the three m strips. An ntap piece between two crossings
# needs Act.d, so S and sb jog sideways (between the P rows and the ntap, Gat.d from both) to
# cross the ntap one crossing pitch (l + 2 Gat.d + that piece) from x_m, and jog back.
# Lower channel: TG0's N gate is sb and TG1's is S, the other way round from their P gates. S goes
# by poly from MPT0's gate down to a bar, a step on the m line and a bar under the m riser to
# MNT1's gate; sb by a Metal2 jumper on the lowest track from a pad on MPT1's gate (right of the m
# riser) to a pad on MNT0's gate (left of it).
# Upper channel: the sb pad reaches the select inverter's sb riser by a Metal2 jumper on the track
# nearest the top VSS rail; the S pin is the grid column right of the S gate's pad, spanning the
# three tracks nearest the rail, its router access on the second and third (the jumper takes the
# first; the shared rail strip's P side keeps one contact to leave the pin room); the X pin is the grid column at or left of the
# first X strip. Output fingers 2..ng_out take m by a poly wire and X by a Metal1 bar, both
# between the N row and the sb pad.
require_relative '../../layout/lib/romux_compact_mux2'

module Romux
  class TGMux2 < CompactCell
    FAMILY = 'tgmux2'
    SMALL = %w[MNI0 MPI0 MNI1 MPI1 MNS MPS MNT0 MPT0 MNT1 MPT1].freeze

    def devices
      d = @dv
      @l = d['MNO'][:l]
      SMALL.each do |m|
        raise "#{@name}: #{m} is drawn in one finger" unless d[m][:ng] == 1
        raise "#{@name}: #{m} length differs from the row's" unless d[m][:l] == @l
      end
      @wn = d['MNI0'][:w]
      @wp = d['MPI0'][:w]
      SMALL.each do |m|
        raise "#{@name}: #{m} width differs from its row's" unless d[m][:w] == (d[m][:kind] == :n ? @wn : @wp)
      end
      @ng = d['MNO'][:ng]
      raise "#{@name}: N and P output fingers differ" unless d['MPO'][:ng] == @ng
      @wno = d['MNO'][:w] / @ng
      @wpo = d['MPO'][:w] / @ng
    end

    def eps
      1e-9
    end

    def chk(ok, what)
      raise "#{@name}: #{what}" unless ok
    end

    def placement
      l = @l
      p = pitch(l)
      cg = R['Cnt_a'] / 2 + R['Cnt_f']                 # strip centre to gate edge
      gapc = l / 2 + R['Gat_d'] + head                 # crossing line to the strip beside it
      band = T['template_check']['edge_rules'].map { |k| R.fetch(k) }.max
      # m crossing line: the lower rows keep the side-edge band clear (they have no mirror image)
      @xm = band + head + 2 * p + gapc
      xm = @xm
      # lower strips: left island VDD a0b m, right island m a1b VDD; N strips at the same x
      # but one m strip at x_m
      @p = [xm - gapc - 2 * p, xm - gapc - p, xm - gapc]
      @q = [xm + gapc, xm + gapc + p, xm + gapc + 2 * p]
      @gA0 = [@p[0] + cg, @p[0] + cg + l]
      @gT0 = [@p[1] + cg, @p[1] + cg + l]
      @gT1 = [@q[0] + cg, @q[0] + cg + l]
      @gA1 = [@q[1] + cg, @q[1] + cg + l]
      # pad column between the a0b (or upper sb) riser and the m line, mirrored right of x_m
      sw = D['strip_w'] / 2
      c = R['Cnt_a'] / 2
      far = xm - (@p[1] + c + R['M1_b'] + sw)
      near = c + R['M1_b'] + sw
      @pcol = snap_up((far + near) / 2, R['grid'])
      chk(@pcol <= far + eps && @pcol >= near - eps, 'no pad column between the a0b and m risers')
      @low_x0 = @p[0] - head
      @low_x1 = @q[2] + head
      # upper left island: sb strip (x of a0b), S gate (gT0), shared rail strip, m gate (x_m), X
      @usb = @p[1]
      @urail = (@gT0[1] + xm - l / 2) / 2
      @ux = xm + l / 2 + cg
      @ustep = @urail - R['Cnt_a'] / 2
      chk(@ustep >= @gT0[1] + R['Gat_d'] - eps, 'output Activ step closer than Gat.d to the S gate')
      chk(xm - l / 2 - @ustep >= R['Act_c'] - eps, 'output Activ step leaves less than Act.c before the m gate')
      chk(@urail - R['Cnt_a'] / 2 - @gT0[1] >= R['Cnt_f'] - eps, 'rail strip contact closer than Cnt.f')
      @uend = @ux + head
      chk(@gT1[0] - @uend >= R['Gat_d'] - eps, 'upper island closer than Gat.d to the sb crossing')
      # further output fingers: an island right of the sb crossing
      @rx = []
      if @ng > 1
        r0 = @gT1[1] + R['Gat_d'] + head
        @rx = (0...@ng).map { |k| r0 + k * p }
      end
      right = [@low_x1, @rx.empty? ? @uend : @rx.last + head].max
      self.width = right + band
      # the crossing lines at the VDD line: each ntap piece between two of them keeps Act.d
      # (and so pSD.g), so S and sb jog out from their gates to one crossing pitch from x_m
      piece = snap_up(R['Act_d'] / T['taps']['height'], R['grid'])
      cp = l + 2 * R['Gat_d'] + piece
      @cs = xm - cp
      @cb = xm + cp
      chk(@cs - l / 2 - @gA0[1] >= R['Gat_b'] - eps, 'S crossing closer than Gat.b to the A0 gate')
      chk(@gA1[0] - (@cb + l / 2) >= R['Gat_b'] - eps, 'sb crossing closer than Gat.b to the A1 gate')
      # the jogs: between the P rows' top and the ntap, Gat.d from both
      @yj = D['p_y1'] + R['Gat_d']
      chk(MID - T['taps']['height'] / 2 - R['Gat_d'] - (@yj + l) >= -eps, 'no room for the crossing jogs')
      vdd_cross(@cs, l)
      vdd_cross(xm, l)
      vdd_cross(@cb, l)
    end

    # a crossing (cell coordinates): gate line g from y0 up to the lower jog, the line at xc across
    # the VDD line, the mirrored jog back to g and on to y1
    def crossing(g, xc, y0, y1, tag)
      l = @l
      ya = @yj
      yb = H - @yj
      box('GatPoly', g[0], y0, g[1], ya + l, tag: tag)
      box('GatPoly', [g[0], xc - l / 2].min, ya, [g[1], xc + l / 2].max, ya + l, tag: tag)
      box('GatPoly', xc - l / 2, ya, xc + l / 2, yb, tag: tag)
      box('GatPoly', [g[0], xc - l / 2].min, yb - l, [g[1], xc + l / 2].max, yb, tag: tag)
      box('GatPoly', g[0], yb - l, g[1], y1, tag: tag)
    end

    def routing
      lower
      upper
    end

    # contacts of one diffusion strip and their Metal1; returns the Metal1 [y0, y1] (half-local)
    def strip(half, kind, x, y0, y1, net, name, n: nil, narrow: true)
      c = R['Cnt_a'] / 2
      ys = cont_ys(kind, y0, y1, n ? { n: n } : {})
      ys.each { |yc| hbox('Cont', half, x - c, yc - c, x + c, yc + c, tag: "cont:#{net}:#{name}") }
      my0 = ys.min - c - R['M1_c1']
      my1 = ys.max + c + R['M1_c1']
      mw = narrow ? c : D['strip_w'] / 2
      hbox('Metal1', half, x - mw, my0, x + mw, my1)
      [my0, my1]
    end

    def poly(half, x0, y0, x1, y1, tag: nil)
      hbox('GatPoly', half, x0, y0, x1, y1, tag: tag)
    end

    def lower
      lo = :lower
      l = @l
      xm = @xm
      c = R['Cnt_a'] / 2
      pd = D['pad'] / 2
      nb = D['n_y0']
      nt = nb + @wn
      pt = D['p_y1']
      pb = pt - @wp
      cap = R['Gat_c']
      # Activ: N one island, P two
      hbox('Activ', lo, @low_x0, nb, @low_x1, nt, tag: 'activ:LN')
      hbox('Activ', lo, @low_x0, pb, @p[2] + head, pt, tag: 'activ:LPL')
      hbox('Activ', lo, @q[0] - head, pb, @low_x1, pt, tag: 'activ:LPR')
      # strips
      n_ = {}
      p_ = {}
      [[@p[0], 'VSS'], [@p[1], 'a0b'], [xm, 'm'], [@q[1], 'a1b'], [@q[2], 'VSS']].each do |x, net|
        n_[x] = strip(lo, :n, x, nb, nt, net, 'LN', narrow: net != 'VSS')
      end
      [[@p[0], 'VDD'], [@p[1], 'a0b'], [@p[2], 'm'], [@q[0], 'm'], [@q[1], 'a1b'], [@q[2], 'VDD']].each do |x, net|
        p_[x] = strip(lo, :p, x, pb, pt, net, 'LP', narrow: net != 'VDD')
      end
      [@p[0], @q[2]].each do |x|
        v1(lo, x, 0.0, n_[x][1])
        v1(lo, x, p_[x][0], MID)
      end
      v1(lo, @p[1], n_[@p[1]][0], p_[@p[1]][1], narrow: true, tag: 'wire:a0b')
      v1(lo, @q[1], n_[@q[1]][0], p_[@q[1]][1], narrow: true, tag: 'wire:a1b')
      # m: the P strips joined by a bar at their lowest contact, the N strip's riser up to it,
      # the m crossing's pad on the riser
      yb0 = p_[@p[2]][0]
      hbox('Metal1', lo, @p[2] - c, yb0, @q[0] + c, yb0 + D['strip_w'], tag: 'wire:m')
      v1(lo, xm, n_[xm][0], yb0 + D['strip_w'], narrow: true, tag: 'wire:m')
      ymp = pb - R['Cnt_e'] - c
      pad(lo, xm, ymp, 'm')
      # A0 / A1 gates N to P, pads at the pin columns
      yin = (trk(0) + trk(1)) / 2
      pin_lo = trk(0) - land
      pin_hi = trk(1) + land
      [[@gA0, 'A0', :left], [@gA1, 'A1', :right]].each do |g, net, side|
        poly(lo, g[0], nb - cap, g[1], pt + cap, tag: "gate:#{net}")
        gc = (g[0] + g[1]) / 2
        x = side == :left ? (gc / grid + eps).floor * grid : (gc / grid - eps).ceil * grid
        chk((x - gc).abs <= pd + l / 2 + eps, "#{net} pad column #{x} off its gate")
        pad(lo, x, yin, net)
        poly(lo, [x - pd, g[0]].min, yin - pd, [x + pd, g[1]].max, yin + pd)
        v1(lo, x, pin_lo, pin_hi)
        hpin(lo, net, x, pin_lo, pin_hi)
      end
      # sb: pad L on MNT0's gate (N stub), pad R on MPT1's gate (P part of the sb crossing),
      # joined by Metal2 on the lowest track
      xl = xm - @pcol
      xr = xm + @pcol
      yl = nt + R['Cnt_e'] + c
      ytr = trk(0)
      poly(lo, @gT0[0], nb - cap, @gT0[1], yl + pd)
      pad(lo, xl, yl, 'sb')
      poly(lo, @gT0[0], yl - pd, xl + pd, yl + pd)
      v1(lo, xl, yl - c - R['M1_c1'], ytr + land, tag: 'wire:sb')
      hvia(lo, xl, ytr, dir: :h)
      pad(lo, xr, ytr, 'sb')
      poly(lo, xr - pd, ytr - pd, @gT1[1], ytr + pd)
      v1(lo, xr, ytr - land, ytr - land + min_m1_len, tag: 'wire:sb')
      hvia(lo, xr, ytr, dir: :h)
      m2row(ytr, xl, xr, tag: 'm2:sb')
      # S: MPT0's gate down to a bar above pad L, a step on the m line, a bar below pad R to
      # MNT1's gate
      ys1 = yl + pd + R['Gat_b']
      ys2 = ytr - pd - R['Gat_b']
      chk(ys2 - l >= nt + R['Gat_d'] - eps, 'S poly below the sb pad closer than Gat.d to the N row')
      chk(ymp - pd - (ys1 + l) >= R['Gat_b'] - eps, 'S poly closer than Gat.b to the m pad')
      chk(xl + pd + R['Gat_b'] <= xm - l / 2 + eps, 'S step closer than Gat.b to pad L')
      poly(lo, @gT0[0], ys1, xm + l / 2, ys1 + l, tag: 'poly:S')
      poly(lo, xm - l / 2, ys2 - l, xm + l / 2, ys1 + l, tag: 'poly:S')
      poly(lo, xm - l / 2, ys2 - l, @gT1[1], ys2, tag: 'poly:S')
      poly(lo, @gT1[0], nb - cap, @gT1[1], ys2)
      # the crossings (cell coordinates): S from the bar above pad L to the upper N row's end
      # cap; m from its pad to the upper N row's end cap; sb from pad R to the upper sb pad
      crossing(@gT0, @cs, ys1, H - (nb - cap), 'cross:S')
      box('GatPoly', xm - l / 2, ymp - pd, xm + l / 2, H - (nb - cap), tag: 'cross:m')
      @ysbu = (pt - @wpo) - R['Cnt_e'] - c          # upper sb pad centre (half-local)
      crossing(@gT1, @cb, ytr - pd, H - (@ysbu - pd), 'cross:sb')
    end

    def upper
      up = :upper
      l = @l
      xm = @xm
      c = R['Cnt_a'] / 2
      pd = D['pad'] / 2
      nb = D['n_y0']
      pt = D['p_y1']
      d = @dv
      wns = d['MNS'][:w]
      wps = d['MPS'][:w]
      # left island: narrow (select) up to the step, output width past it
      hbox('Activ', up, @usb - head, nb, @ustep, nb + wns, tag: 'activ:UN')
      hbox('Activ', up, @ustep, nb, @uend, nb + @wno, tag: 'activ:UN')
      hbox('Activ', up, @usb - head, pt - wps, @ustep, pt, tag: 'activ:UP')
      hbox('Activ', up, @ustep, pt - @wpo, @uend, pt, tag: 'activ:UP')
      nsb = strip(up, :n, @usb, nb, nb + wns, 'sb', 'UN')
      psb = strip(up, :p, @usb, pt - wps, pt, 'sb', 'UP')
      v1(up, @usb, nsb[0], psb[1], narrow: true, tag: 'wire:sb')
      nr = strip(up, :n, @urail, nb, nb + wns, 'VSS', 'UN', n: 1, narrow: false)
      pr = strip(up, :p, @urail, pt - wps, pt, 'VDD', 'UP', n: 1, narrow: false)
      v1(up, @urail, 0.0, nr[1])
      v1(up, @urail, pr[0], MID)
      nx = strip(up, :n, @ux, nb, nb + @wno, 'X', 'UN', narrow: false)
      px = strip(up, :p, @ux, pt - @wpo, pt, 'X', 'UP', narrow: false)
      v1(up, @ux, nx[0], px[1], tag: 'wire:X')
      # S pad left of the m line, the S pin on the grid column right of it
      ysp = trk(0)
      xsp = xm - @pcol
      pad(up, xsp, ysp, 'S')
      poly(up, @gT0[0], ysp - pd, xsp + pd, ysp + pd)
      chk(xm - l / 2 - (xsp + pd) >= R['Gat_b'] - eps, 'S pad closer than Gat.b to the m gate')
      spin = snap_up(xsp, grid)
      h1(up, ysp, xsp, spin)
      s_lo = trk(0) - land
      s_hi = trk(2) + land
      chk(pr[0] - s_hi >= R['M1_b'] - eps, 'S pin closer than M1.b to the rail strip')
      v1(up, spin, s_lo, s_hi)
      hpin(up, 'S', spin, s_lo, s_hi)
      # X pin on the grid column at or left of the X strip
      xpin = ((@ux + eps) / grid).floor * grid
      x_lo = trk(0) - land
      x_hi = trk(3) + land
      chk(xpin - D['strip_w'] / 2 - (spin + D['strip_w'] / 2) >= R['M1_b'] - eps, 'X pin closer than M1.b to the S pin')
      hbox('Metal1', up, xpin - D['strip_w'] / 2, x_lo, @ux, x_hi)
      hpin(up, 'X', xpin, x_lo, x_hi)
      # sb pad right of the X strip under the P row, Metal2 on the lowest track to the sb riser
      xsb = @ux + D['strip_w'] / 2 + R['M1_b'] + D['strip_w'] / 2
      xsb = [xsb, @uend + R['Cnt_e'] + c].max
      xsb = snap_up(xsb, R['grid'])
      ysb = @ysbu
      pad(up, xsb, ysb, 'sb')
      poly(up, @gT1[0], ysb - pd, xsb + pd, ysb + pd)
      v1(up, xsb, trk(0) - land, ysb + c + R['M1_c1'], tag: 'wire:sb')
      hvia(up, xsb, trk(0), dir: :h)
      hvia(up, @usb, trk(0), dir: :h)
      m2row(H - trk(0), @usb, xsb, tag: 'm2:sb')
      @xsb = xsb
      outputs unless @rx.empty?
    end

    # output fingers 2..ng: one island right of the sb crossing; m by poly, X by a Metal1 bar,
    # both in the upper channel under the sb pad
    def outputs
      up = :upper
      l = @l
      nb = D['n_y0']
      pt = D['p_y1']
      cap = R['Gat_c']
      cg = R['Cnt_a'] / 2 + R['Cnt_f']
      hbox('Activ', up, @rx.first - head, nb, @rx.last + head, nb + @wno, tag: 'activ:ON')
      hbox('Activ', up, @rx.first - head, pt - @wpo, @rx.last + head, pt, tag: 'activ:OP')
      xs = [@ux]
      @rx.each_with_index do |x, k|
        if k.even?
          n = strip(up, :n, x, nb, nb + @wno, 'VSS', 'ON', n: 1, narrow: false)
          pr = strip(up, :p, x, pt - @wpo, pt, 'VDD', 'OP', narrow: false)
          v1(up, x, 0.0, n[1])
          v1(up, x, pr[0], MID)
        else
          n = strip(up, :n, x, nb, nb + @wno, 'X', 'ON', narrow: false)
          pr = strip(up, :p, x, pt - @wpo, pt, 'X', 'OP', narrow: false)
          v1(up, x, n[0], pr[1], tag: 'wire:X')
          xs << x
        end
        next if k == @rx.size - 1
        a = x + cg
        poly(up, a, nb - cap, a + l, pt + cap, tag: 'gate:MO')
      end
      # m: poly from the m gate under the X strips to every finger's gate
      ym0 = nb + @wno + R['Gat_d']
      poly(up, @xm - l / 2, ym0, @rx[-2] + cg + l, ym0 + l, tag: 'poly:m')
      # X: a bar between the N row and the sb pad's Metal1
      ysbm = trk(0) - land
      yb1 = ysbm - R['M1_b']
      vss_top = nb + R['Cnt_c'] + R['Cnt_a'] + R['M1_c1']     # a one-contact VSS strip's Metal1
      chk(yb1 - D['strip_w'] - vss_top >= R['M1_b'] - eps, 'X bar closer than M1.b to the VSS strips')
      hbox('Metal1', up, xs.first - D['strip_w'] / 2, yb1 - D['strip_w'], xs.last + D['strip_w'] / 2, yb1, tag: 'wire:X')
    end
  end

  CELLS << [TGMux2, 'romux_tgmux2_1', [1]]
  CELLS << [TGMux2, 'romux_tgmux2_2', [2]]
  CELLS << [TGMux2, 'romux_tgmux2_4', [4]]
end
