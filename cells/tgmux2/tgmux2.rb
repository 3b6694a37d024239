# romux_tgmux2_<drive>: X = S ? A1 : A0 with two CMOS transmission gates.
#
# Lower half: input inverter A0 and TG0 in one row of shared diffusion, then the select
# inverter:  N: VSS -A0- a0b -sb- m   [ sb -S- VSS ]
#            P: VDD -A0- a0b -S-  m   [ sb -S- VDD ]
# TG0's gate is split (N sb, P S): the N stub runs under the m riser to a pad in the gap
# before the select inverter and is bridged by Metal1 to the sb riser; the P stub runs on to
# the select inverter's gate (S in poly). A0 and S pins are the row-end pad columns.
# Upper half: input inverter A1 and TG1, then the output inverter (ng_out fingers):
#            N: VSS -A1- a1b -S-  m   [ VSS -m- X (-m- VSS ...) ]
#            P: VDD -A1- a1b -sb- m   [ VDD -m- X (-m- VDD ...) ]
# TG1's pads (S outer, sb inner) share one column after the m riser; Metal2 brings sb and S
# across the VDD line (S from the lower pin along its top track, up a column left of the m
# column, and into the outer pad from the left, so the X pin keeps its tracks). The output
# gates take m from one Cont on poly under the TG1 m riser, between TG1's split gate pads,
# by a poly wire under the pad column. The output row's Activ starts Gat_d past the pads'
# poly and Act_c before its first gate; its first (rail) strip has its full head only at its
# rail-side contact. The X pin is the grid column at or left of the first X strip, a Metal1
# stub in the channel. Narrow risers (Cnt_a wide Metal1) let a pad sit one pad_off from its gate.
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
    end

    def narrow_gap
      D['strip_w'] / 2 + R['M1_b'] + R['Cnt_a'] / 2    # a pad beside a narrow riser
    end

    def placement
      p = pitch(@l)
      # the A0/A1 pad on a grid column one narrow_gap left of the a0b/a1b riser
      @pinx = grid
      @s0 = @pinx + narrow_gap - p
      @s0 = @pinx + narrow_gap - p + grid while @s0 - head < edge_clear
      @x = (0..2).map { |i| @s0 + i * p }            # VSS, a0b|a1b, m
      @pc = @x[2] + narrow_gap                         # split-gate pad column
      gap = 2 * head + R['Act_b']
      @s3 = @x[2] + gap                                # select inverter sb strip (lower)
      @s4 = @s3 + p
      # S pin: first grid column one narrow_gap right of the sb riser
      @spin = snap_up(@s3 + narrow_gap, grid)
      # upper output inverter: its Activ starts Gat_d past the pads' poly and Act_c before the
      # first gate; the first (rail) strip's full head is drawn at its rail-side contact only,
      # below the pads. The X pin is the grid column at or left of the first X strip.
      @lead = @pc + D['pad'] / 2 + R['Gat_d']
      @u3 = @lead + R['Act_c'] - (R['Cnt_a'] + 2 * R['Cnt_f']) / 2
      @ox = (0..@ng).map { |i| @u3 + i * p }
      @xo = @ox[1]
      @xpin = ((@xo + 1e-9) / grid).floor * grid
      # the output row has no mirror image in the lower half: it stays out of the side-edge
      # band that must read the same in both halves (template_check edge_rules)
      band = T['template_check']['edge_rules'].map { |k| R.fetch(k) }.max
      self.width = [@s4 + head + edge_clear, @ox.last + head + [edge_clear, band].max].max
    end

    def routing
      lower
      upper
      cross
    end

    def lower
      lo = :lower
      d = @dv
      yp = via_low
      pin_lo = trk(0) - land
      pin_hi = trk(1) + land
      @n1 = row(:n, lo, @s0, @wn, @l, %w[A0 sb], %w[VSS a0b m], name: 'I0N',
                cont: { 1 => { narrow: true }, 2 => { narrow: true } })
      @p1 = row(:p, lo, @s0, @wp, @l, %w[A0 S], %w[VDD a0b m], name: 'I0P',
                cont: { 1 => { narrow: true }, 2 => { narrow: true } })
      @ns = row(:n, lo, @s3, d['MNS'][:w], @l, ['S'], %w[sb VSS], name: 'SN', cont: { 0 => { narrow: true } })
      @ps = row(:p, lo, @s3, d['MPS'][:w], @l, ['S'], %w[sb VDD], name: 'SP', cont: { 0 => { narrow: true } })
      join_gate(@n1, @p1, 0)
      join_gate(@ns, @ps, 0)
      rail_strip(@n1, @x[0], @n1.m1[0]); rail_strip(@p1, @x[0], @p1.m1[0])
      rail_strip(@ns, @s4, @ns.m1[1]); rail_strip(@ps, @s4, @ps.m1[1])
      v1(lo, @x[1], @n1.m1[1][0], @p1.m1[1][1], narrow: true, tag: 'wire:a0b')
      v1(lo, @x[2], @n1.m1[2][0], @p1.m1[2][1], narrow: true, tag: 'wire:m')
      v1(lo, @s3, @ns.m1[0][0], @ps.m1[0][1], narrow: true, tag: 'wire:sb')
      # A0: pad at the row end, pin
      cpad(@n1, 0, @pinx, yp, 'A0')
      v1(lo, @pinx, pin_lo, pin_hi); hpin(lo, 'A0', @pinx, pin_lo, pin_hi)
      # TG0 N gate (sb): outer pad in the gap column, bridged to the sb riser
      ylo = @n1.y1 + R['Cnt_e'] + R['Cnt_a'] / 2
      ysb = cpad(@n1, 1, @pc, ylo, 'sb')
      hbox('Metal1', lo, @pc, ysb[0], @s3, ysb[0] + D['strip_w'], tag: 'wire:sb')
      # TG0 P gate (S): a poly bridge at the inner pad height to the select inverter's gate
      _, a, b = @p1.gates[1]
      _, c, e = @ns.gates[0]
      yhi = @p1.y0 - R['Cnt_e'] - R['Cnt_a'] / 2
      hbox('GatPoly', lo, a, yhi - @l / 2, e, yhi + @l / 2)
      hbox('GatPoly', lo, a, yhi - @l / 2, b, @p1.y0)
      # S: pad at the select inverter's row end, pin, Metal2 up from the pad
      cpad(@ns, 0, @spin, yp, 'S')
      v1(lo, @spin, pin_lo, pin_hi); hpin(lo, 'S', @spin, pin_lo, pin_hi)
      hvia(lo, @spin, trk(1))
      # m and sb to Metal2 on their P strips
      @ym = trk(3)
      hvia(lo, @x[2], @ym)
      hvia(lo, @s3, @ym, dir: :h)
      @yp = yp
    end

    def upper
      up = :upper
      d = @dv
      @n2 = row(:n, up, @s0, @wn, @l, %w[A1 S], %w[VSS a1b m], name: 'I1N',
                cont: { 1 => { narrow: true }, 2 => { narrow: true } })
      @p2 = row(:p, up, @s0, @wp, @l, %w[A1 sb], %w[VDD a1b m], name: 'I1P',
                cont: { 1 => { narrow: true }, 2 => { narrow: true } })
      join_gate(@n2, @p2, 0)
      rail_strip(@n2, @x[0], @n2.m1[0]); rail_strip(@p2, @x[0], @p2.m1[0])
      v1(up, @x[1], @n2.m1[1][0], @p2.m1[1][1], narrow: true, tag: 'wire:a1b')
      v1(up, @x[2], @n2.m1[2][0], @p2.m1[2][1], narrow: true, tag: 'wire:m')
      pin_lo = trk(0) - land
      pin_hi = trk(1) + land
      cpad(@n2, 0, @pinx, @yp, 'A1')
      v1(up, @pinx, pin_lo, pin_hi); hpin(up, 'A1', @pinx, pin_lo, pin_hi)
      # TG1 pads in one column: S (N gate) outer, Metal1 up to the lowest Via1; sb (P gate)
      # inner, its Via1 one Metal2 space above
      ylo = @n2.y1 + R['Cnt_e'] + R['Cnt_a'] / 2
      ys = cpad(@n2, 1, @pc, ylo, 'S')
      v1(up, @pc, ys[0], @yp + land)
      hvia(up, @pc, @yp)
      @ysbv = @yp + 2 * land + R['M2_b']
      ysbc = @ysbv - land + R['M1_c1'] + R['Cnt_a'] / 2
      ysbc = [ysbc, @p2.y0 - R['Cnt_e'] - R['Cnt_a'] / 2].min
      ysb = cpad(@p2, 1, @pc, ysbc, 'sb')
      hvia(up, @pc, @ysbv)
      # M1.d: the inner pad and its landing widen away from the m riser
      wa = snap_up(R['M1_d'] / (2 * land), R['grid']) + R['grid']
      hbox('Metal1', up, @pc - D['strip_w'] / 2, @ysbv - land, @pc - D['strip_w'] / 2 + wa, @ysbv + land)
      # output inverter: VSS m X m VSS ...
      nd = (0..@ng).map { |i| i.even? ? 'VSS' : 'X' }
      @on = row(:n, up, @u3, d['MNO'][:w] / @ng, @l, ['m'] * @ng, nd, name: 'ON', lead: @lead,
                cont: nd.each_index.to_h { |i| [i, i.zero? ? { n: 1 } : {}] })
      @op = row(:p, up, @u3, d['MPO'][:w] / @ng, @l, ['m'] * @ng, nd.map { |n| n == 'VSS' ? 'VDD' : n }, name: 'OP',
                lead: @lead,
                cont: nd.each_index.to_h { |i| [i, i.zero? ? { n: 1 } : (nd[i] == 'VSS' ? { n: 2 } : {})] })
      @ng.times { |gi| join_gate(@on, @op, gi) }
      xs = []
      @ox.each_with_index do |x, i|
        if nd[i] == 'X'
          v1(up, x, @on.m1[i][0], @op.m1[i][1], tag: i == 1 ? 'wire:X' : nil)
          xs << x
        else
          rail_strip(@on, x, @on.m1[i]); rail_strip(@op, x, @op.m1[i])
        end
      end
      # X pin: on the grid column at or left of the first X strip, in the channel (tracks
      # trk(0), trk(1)) where the rail strip beside it has no Metal1
      v1(up, @xpin, pin_lo, pin_hi)
      hbox('Metal1', up, @xpin, pin_lo, @xo, pin_hi)
      hpin(up, 'X', @xpin, pin_lo, pin_hi)
      h1(up, trk(1), xs.first - D['strip_w'] / 2, xs.last + D['strip_w'] / 2, tag: 'wire:X') if xs.size > 1
      # m: a Cont on poly under the TG1 m riser, between TG1's split gate pads, and a poly wire
      # at that height under the pad column to every output gate
      ymp = @yp
      pd = D['pad'] / 2
      c = R['Cnt_a'] / 2
      hbox('GatPoly', up, @x[2] - pd, ymp - pd, @on.gates.last[2], ymp + pd)
      hbox('Cont', up, @x[2] - c, ymp - c, @x[2] + c, ymp + c, tag: 'cont:m:pad')
      # the TG1 m strip's Via1 (Metal2 from the lower m strip) on its P contacts
    end

    # Metal2 across the VDD line (cell coordinates)
    def cross
      ym_lo = @ym
      ym_up = H - trk(3)
      # m: lower m strip -> upper m strip
      m2col(@x[2], ym_lo, ym_up, tag: 'm2:m')
      via(@x[2], ym_up, dir: :v)
      # sb: lower sb strip -> jog -> upper inner pad
      yj = H - trk(2)
      ysb = H - @ysbv
      m2col(@s3, ym_lo, yj, tag: 'm2:sb')
      m2row(yj, @pc, @s3, tag: 'm2:sb')
      m2col(@pc, yj, ysb, tag: 'm2:sb')
      # S: lower pin -> along its top track -> a column left of the m column, clear of the A1
      # pin's track landings -> the upper outer pad from the left (the X pin keeps its tracks)
      keep = R['V1_a'] / 2 + R['M2_c1'] + R['M2_b'] + R['M2_a'] / 2
      xs = @pinx + keep
      raise "#{@name}: no Metal2 column for S between A1 and m" if xs > @x[2] - R['M2_a'] / 2 - R['M2_b'] - R['M2_a'] / 2 + 1e-9
      yr = trk(1)
      ys = H - @yp
      m2row(yr, xs, @spin, tag: 'm2:S')
      m2col(xs, yr, ys, tag: 'm2:S')
      m2row(ys, xs, @pc, tag: 'm2:S')
    end
  end

  CELLS << [TGMux2, 'romux_tgmux2_1', [1]]
  CELLS << [TGMux2, 'romux_tgmux2_2', [2]]
  CELLS << [TGMux2, 'romux_tgmux2_4', [4]]
end
