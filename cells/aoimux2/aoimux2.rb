# romux_aoimux2_<drive>: X = S ? A1 : A0, an AOI22 (y = !(A0 !S + A1 S)) and an output inverter.
#
# Lower half: the AOI22 in one row of shared diffusion, gates continuous N to P:
#   N: VSS -sb- n0 -A0- y -A1- n1 -S- VSS        P: p -sb- VDD -A0- p -A1- y -S- p
# The only N strip that leaves its row is y (a narrow riser); every gate pad sits in the
# channel beside its gate, shifted (pad_off) into the free column on its far side, so pads
# and pins clear the riser. p is joined by a Metal1 bar above the P row; the VDD strip is
# then reached by Metal2 from the rail. A0 and S pins are in the lower half.
# Upper half: select inverter [sb, S, VDD|VSS] and output inverter [X, y, VDD|VSS] (its
# ng_out fingers share the X strips); the A1 pin is a free column left of them.
# Metal2 crosses the VDD line for sb, S, A1 and y.
require_relative '../../layout/lib/romux_compact_mux2'

module Romux
  class AOIMux2 < CompactCell
    FAMILY = 'aoimux2'

    def devices
      d = @dv
      @l = d['MNA0'][:l]
      %w[MNA0 MNB0 MNA1 MNB1 MPA0 MPB0 MPA1 MPB1 MNS MPS].each do |m|
        raise "#{@name}: #{m} is drawn in one finger" unless d[m][:ng] == 1
        raise "#{@name}: #{m} length differs from the row's" unless d[m][:l] == @l
      end
      @wn = d['MNA0'][:w]
      @wp = d['MPA0'][:w]
      %w[MNB0 MNA1 MNB1].each { |m| raise "#{@name}: AOI N widths differ" unless d[m][:w] == @wn }
      %w[MPB0 MPA1 MPB1].each { |m| raise "#{@name}: AOI P widths differ" unless d[m][:w] == @wp }
      @ng = d['MNO'][:ng]
      raise "#{@name}: N and P output fingers differ" unless d['MPO'][:ng] == @ng
    end

    def placement
      p = pitch(@l)
      off = pad_off(@l)
      m2p = R['M2_a'] + R['M2_b']
      # lower: the A0 pin (pad off the free strip s1) on the first grid column that leaves the
      # row end its Act.b half-space and the sb Metal2 column (m2p left of the VDD column s1)
      s0min = [head + R['Act_b'] / 2, R['M2_b'] / 2 + R['M2_a'] / 2 + m2p - p].max
      @a0x = snap_up(s0min + p + off, grid)
      @s0 = @a0x - off - p
      @lx = (0..4).map { |i| @s0 + i * p }
      @sbx = @a0x - D['pad'] - R['Gat_b']       # sb pad: a poly space left of the A0 pad
      @sbv = @lx[1] - m2p                       # sb Metal2 column
      @a1x = @lx[3] - off
      @sx = snap_up(@a1x + D['pad'] + R['Gat_b'], grid)
      # upper: the A1 pin on the first grid column, the select inverter's sb strip one
      # Metal1 space right of it; the output inverter's first X strip on the grid
      @a1pin = grid
      u0min = @a1pin + D['strip_w'] + R['M1_b']
      gap = 2 * head + R['Act_b']
      @xo = snap_up(u0min + p + gap, grid)
      @u0 = @xo - gap - p
      @u1 = @u0 + p
      # output fingers: X y VDD|VSS y X ...
      @ox = (0..@ng).map { |i| @xo + i * p }
      self.width = [@lx[4] + head + R['Act_b'] / 2, @ox.last + head + R['Act_b'] / 2].max
      @ypx = @width - R['Gat_b'] / 2 - D['pad'] / 2     # y pad (upper) and y Metal2 column
      @svx = @ypx - m2p                                 # S Metal2 column
      @spx = ((@xo - D['strip_w'] - R['M1_b']) / grid + 1e-9).floor * grid  # upper S pad
    end

    def routing
      lower
      upper
      cross
    end

    def lower
      lo = :lower
      d = @dv
      yp = via_low                                    # pad row / lowest Via1
      pin_lo = trk(0) - land
      pin_hi = trk(1) + land
      jy0 = pin_hi + R['M1_b']                        # y jog above the pins
      jy1 = jy0 + D['strip_w']
      @yv2 = jy0 + land                               # Via1 row in the P strips
      gates = %w[sb A0 A1 S]
      @n = row(:n, lo, @s0, @wn, @l, gates, ['VSS', nil, 'y', nil, 'VSS'], name: 'AN',
               cont: { 2 => { narrow: true } })
      @p = row(:p, lo, @s0, @wp, @l, gates, %w[p VDD p y p], name: 'AP',
               cont: { 0 => { n: 2 }, 1 => { at: @yv2 }, 2 => { n: 1 }, 3 => { at: @yv2 }, 4 => { n: 1 } })
      gates.each_index { |gi| join_gate(@n, @p, gi) }
      # rails
      [0, 4].each { |i| rail_strip(@n, @lx[i], @n.m1[i]) }
      # p: bar above the P row, one Metal1 space under the VDD rail
      bt = MID - T['rails']['width'] / 2 - R['M1_e']
      [0, 2, 4].each { |i| v1(lo, @lx[i], @p.m1[i][0], bt) }
      h1(lo, bt - D['strip_w'] / 2, @lx[0] - D['strip_w'] / 2, @lx[4] + D['strip_w'] / 2, tag: 'wire:p')
      # VDD strip by Metal2 from the rail
      hvia(lo, @lx[1], @yv2)
      v1(lo, @lx[1], @yv2 - land, @yv2 - land + min_m1_len)
      m2col(@lx[1], @yv2, MID)
      via(@lx[1], MID, dir: :v)
      # y: narrow riser from the N strip, jog above the pins to the P strip and the y column
      v1(lo, @lx[2], @n.m1[2][0], jy1, narrow: true, tag: 'wire:y')
      hbox('Metal1', lo, @lx[2] - R['Cnt_a'] / 2, jy0, @ypx + D['strip_w'] / 2, jy1, tag: 'wire:y')
      hvia(lo, @ypx, @yv2)
      # pads
      cpad(@n, 0, @sbx, yp, 'sb')
      cpad(@n, 1, @a0x, yp, 'A0')
      cpad(@n, 2, @a1x, yp, 'A1')
      cpad(@n, 3, @sx, yp, 'S')
      v1(lo, @a0x, pin_lo, pin_hi); hpin(lo, 'A0', @a0x, pin_lo, pin_hi)
      v1(lo, @sx, pin_lo, pin_hi); hpin(lo, 'S', @sx, pin_lo, pin_hi)
      hvia(lo, @sbv, yp)
      hvia(lo, @a1x, yp)
      [@sbv, @a1x].each { |x| v1(lo, x, yp + land - min_m1_len, yp + land) }
      hvia(lo, @svx, yp)
      @yp = yp
    end

    def upper
      up = :upper
      d = @dv
      p = pitch(@l)
      @sn = row(:n, up, @u0, d['MNS'][:w], @l, ['S'], %w[sb VSS], name: 'SN')
      @spr = row(:p, up, @u0, d['MPS'][:w], @l, ['S'], %w[sb VDD], name: 'SP')
      nd = (0..@ng).map { |i| i.even? ? 'X' : 'VSS' }
      @on = row(:n, up, @xo, d['MNO'][:w] / @ng, @l, ['y'] * @ng, nd, name: 'ON')
      @op = row(:p, up, @xo, d['MPO'][:w] / @ng, @l, ['y'] * @ng, nd.map { |n| n == 'VSS' ? 'VDD' : n }, name: 'OP')
      join_gate(@sn, @spr, 0)
      @ng.times { |gi| join_gate(@on, @op, gi) }
      rail_strip(@sn, @u1, @sn.m1[1]); rail_strip(@spr, @u1, @spr.m1[1])
      v1(up, @u0, @sn.m1[0][0], @spr.m1[0][1], tag: 'wire:sb')
      @ox.each_with_index do |x, i|
        if i.even?
          v1(up, x, @on.m1[i][0], @op.m1[i][1], tag: i.zero? ? 'wire:X' : nil)
        else
          rail_strip(@on, x, @on.m1[i]); rail_strip(@op, x, @op.m1[i])
        end
      end
      hpin(up, 'X', @xo, @on.m1[0][0], @op.m1[0][1])
      # S pad of the select inverter (track row trk(1)), A1 pin column
      @sy = trk(1)
      cpad(@sn, 0, @spx, @sy, 'S')
      v1(up, @spx, @sy + land - min_m1_len, @sy + land)
      # y pad: beyond the last output strip, every finger gate joined by a poly bar
      cpad(@on, @ng - 1, @ypx, @yp, 'y')
      v1(up, @ypx, @yp + land - min_m1_len, @yp + land)
      if @ng > 1
        pd = D['pad'] / 2
        hbox('GatPoly', up, @on.gates.first[1], @yp - pd, @on.gates.last[2], @yp + pd)
        # X strips joined by Metal1 below the N strips (toward the rail they are not joined)
      end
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
      # sb: lower pad column -> upper sb strip
      m2col(@sbv, yl, ysb, tag: 'm2:sb')
      m2row(ysb, @sbv, @u0, tag: 'm2:sb')
      via(@u0, ysb)
      # A1: lower pad -> upper pin
      m2col(@a1x, yl, ya1, tag: 'm2:A1')
      m2row(ya1, @a1pin, @a1x, tag: 'm2:A1')
      via(@a1pin, ya1)
      # S: lower pin -> upper select pad
      m2col(@svx, yl, ys, tag: 'm2:S')
      m2row(ys, @spx, @svx, tag: 'm2:S')
      via(@spx, ys)
      # y: lower jog -> upper pad
      m2col(@ypx, @yv2, H - @yp, tag: 'm2:y')
      via(@ypx, H - @yp)
    end
  end

  CELLS << [AOIMux2, 'romux_aoimux2_1', [1]]
end
