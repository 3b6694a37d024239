# romux_tbufn_<drive>: X = A when TE_B = 0, else Z. The tinvn layout (cells/tinvn/tinvn.rb,
# output net X, stack input ab) plus the input inverter A -> ab split over the halves at the
# right:
#   lower half: its NMOS in the empty NMOS row right of the PMOS stack; ab runs on Metal1 under
#               the X pin to the ab column; A is the gate's pad column (the pin).
#   upper half: its PMOS in the PMOS row right of the enable inverter; its drain meets the
#               upper ab pad on Metal1, its gate's pad takes the A jumper.
require_relative '../../layout/lib/romux_compact'
require_relative '../tinvn/tinvn'

module Romux
  class TBufN < TInvN
    FAMILY = 'tbufn'

    def data
      'ab'
    end

    def out
      'X'
    end

    def devices
      super
      l = ->(m) { @dv[m][:l] }
      @i1 = [[['A', l['MNI']]], ['ab', 'VSS']]
      @i1p = [[['A', l['MPI']]], ['ab', 'VDD']]
    end

    def placement
      super
      return placement_inv_split if split?
      return placement_inv_multi if fingers > 1
      d = @dv
      sw = D['strip_w']
      ph = D['pad'] / 2
      s0 = R['Cnt_c'] + R['Cnt_a'] / 2
      # NMOS right of the TE_B foot pad (its Metal1 and poly), under the X pin
      xt = (@sP.gates[1][1] + @sP.gates[1][2]) / 2
      x0 = [xt + sw / 2 + R['M1_b'] + sw / 2 - s0, xt + ph + R['Gat_d']].max
      @nI = island(:n, :lower, x0, d['MNI'][:w], @i1[0], @i1[1], name: 'IN')
      # PMOS: its ab strip one Metal1 pitch past the upper ab pad column
      @pI = island(:p, :upper, @g + @cc - s0, d['MPI'][:w], @i1p[0], @i1p[1], name: 'IP')
      raise "#{@name}: input PMOS meets the enable PMOS" if @pI.x0 < @eP.x1 + R['Act_b'] - 1e-9
      gi = @nI.gates[0]
      @ga = grid_at_or_above(gi[2] + R['Gat_b'] / 2)     # A pad/pin column right of the gate
      self.width = [width, [@nI.x1, @pI.x1].max + edge_x, @ga + sw / 2 + R['M1_b'] / 2].max
    end

    def routing
      return routing_split_buf if split?
      return routing_multi_buf if fingers > 1
      t = ->(i) { track(:lower, i) }
      # ab wire just under the X pin column; the stack's ab column starts on it
      yab = via_reach(t[0], false) - R['M1_b'] - D['strip_w'] / 2
      @ybot_g = yab - D['strip_w'] / 2
      super
      to_rail(@nI, 'VSS'); to_rail(@pI, 'VDD')
      # ab: input NMOS drain -> Metal1 under the X pin -> the ab column
      xab = sx(@nI, 'ab')
      m1v(xab, (@nI.y0 + @nI.y1) / 2, yab + D['strip_w'] / 2)
      m1h(yab, @g, xab, tag: 'wire:ab')
      # ab upper: input PMOS drain -> the upper ab pad
      m1h(yy(:upper, (@pI.y0 + @pI.y1) / 2), @g, sx(@pI, 'ab'))
      # A: pin on the NMOS gate's pad column; jumper to the PMOS gate's pad
      ya = gate_pad(@nI, 0, @ga, 'A')
      yj = t[3]
      top = via_reach(yj, true)
      m1v(@ga, ya[0], top)
      pin('A', @ga, ya[0], top)
      hp = pad_y(@pI)
      gate_pad(@pI, 0, @ga, 'A', yc: hp)
      yu = yy(:upper, hp)
      m1v(@ga, yu, yu + min_m1_len)                      # M1.d: pad and via landing grow toward the NMOS row
      via(@ga, yj, dir: :v); via(@ga, yu, dir: :v)
      m2v(@ga, yj, yu, tag: 'm2:A')
    end
  end

  CELLS << [TBufN, 'romux_tbufn_1', [1]]
  CELLS << [TBufN, 'romux_tbufn_2', [2]]
  CELLS << [TBufN, 'romux_tbufn_4', [4]]
end

# Split output stack (ng_out >= 4, cells/tinvn/tinvn_split.rb): the input inverter as an N/P
# pair left of the lower rows, its ab strips joined across the channel and wired to the
# stack's data pad (wire:ab); its A pad left of its gate over the VSS/VDD column (the A pin).
module Romux
  class TBufN
    # the split layout from two fingers: the input inverter leaves room at six sites
    def split?
      fingers >= 2
    end

    def inv_x0
      s0 = R['Cnt_c'] + R['Cnt_a'] / 2
      grid_at_or_above(@eb + s0) - s0
    end

    def lower_x0
      inv_x0 + Cell.island_w(*@i1) + R['Act_b']
    end

    def placement_inv_split
      d = @dv
      xi = inv_x0
      @nI = island(:n, :lower, xi, d['MNI'][:w], [['A', d['MNI'][:l]]], ['VSS', 'ab'], name: 'IN')
      @pI = island(:p, :lower, xi, d['MPI'][:w], [['A', d['MPI'][:l]]], ['VDD', 'ab'], name: 'IP')
    end

    def routing_split_buf
      routing_split
      pm = R['Cnt_a'] / 2 + R['M1_c1']
      t = ->(i) { track(:lower, i) }
      join_gate(@nI, @pI, 0)
      join_np(@nI, @pI, 'ab')
      to_rail(@nI, 'VSS'); to_rail(@pI, 'VDD')
      xp, yc = @lpad
      xa = sx(@nI, 'VSS')
      gate_pad(@nI, 0, xa, 'A', yc: yc)
      y0 = via_reach(t[0], false)
      y1 = via_reach(t[1], true)
      m1v(xa, y0, y1)
      pin('A', xa, y0, y1)
      box('Metal1', sx(@nI, 'ab'), yc - pm, xp, yc + pm, tag: 'wire:ab')   # the pad's height: no notch
    end
  end
end

# Multi-finger (ng_out = 2): the tinvn two-finger layout, and the input inverter as an N/P pair
# right of the lower PMOS stack: its ab strips joined across the channel, wired to a pad on the
# stack's A poly strip (wire:ab); its A pad right of the gate (the A pin). TE_B leaves the lower
# half from a Via1 at the TE_B wire's end; its pin is the enable inverter's pad column above.
module Romux
  class TBufN
    def placement_inv_multi
      d = @dv
      sw = D['strip_w']
      xi = @sP.x1 + R['Act_b']
      @nI = island(:n, :lower, xi, d['MNI'][:w], [['A', d['MNI'][:l]]], ['ab', 'VSS'], name: 'IN')
      @pI = island(:p, :lower, xi, d['MPI'][:w], [['A', d['MPI'][:l]]], ['ab', 'VDD'], name: 'IP')
      @ga = grid_at_or_above(sx(@nI, 'ab') + sw + R['M1_b'])
      self.width = [width, @ga + sw / 2 + @eb, [@nI.x1, @pI.x1].max + @eb].max
    end

    # the TE_B wire ends on a Via1 one Metal2 pitch right of the out jumper's jog
    def te_b_lower(xtb, ytb, _st)
      sw = D['strip_w']
      xv = [grid_at_or_above(@xc - sw / 2) + R['M2_a'] + R['M2_b'],
            @sP.strips[3][1] + sw + R['M1_b']].max             # clear of the pa bar's end
      m1h(ytb, xtb, xv)
      [xv, track(:lower, 0)]
    end

    def te_b_pad_x(x)
      grid_at_or_above(x)
    end

    # TE_B pin: the enable inverter's pad column over the two innermost upper tracks
    def te_b_upper(xtp, _htb)
      y0 = via_reach(track(:upper, 1), false)
      y1 = via_reach(track(:upper, 0), true)
      m1v(xtp, y0, y1)
      pin('TE_B', xtp, y0, y1)
    end

    def routing_multi_buf
      routing_multi
      sw = D['strip_w']
      ph = D['pad'] / 2
      t = ->(i) { track(:lower, i) }
      join_gate(@nI, @pI, 0)
      join_np(@nI, @pI, 'ab')
      to_rail(@nI, 'VSS'); to_rail(@pI, 'VDD')
      # A: pad right of the gate, the pin column over two lower tracks
      y0 = via_reach(t[0], false)
      y1 = via_reach(t[1], true)
      gate_pad(@nI, 0, @ga, 'A', yc: (y0 + y1) / 2)
      m1v(@ga, y0, y1)
      pin('A', @ga, y0, y1)
      # ab: the stack's A poly strip runs on to a pad Gat.d clear of the inverter's Activ
      g = @sP.gates
      xp = @nI.x0 - R['Gat_d'] - ph
      box('GatPoly', g[3][2], @a_strip[0], xp + ph, @a_strip[1])
      box('GatPoly', xp - ph, @yac - ph, xp + ph, @yac + ph)
      poly_cont(xp, @yac, 'ab')
      pm = R['Cnt_a'] / 2 + R['M1_c1']
      box('Metal1', xp, @yac - pm, sx(@nI, 'ab'), @yac + pm, tag: 'wire:ab')   # the pad's height: no notch
    end
  end
end
