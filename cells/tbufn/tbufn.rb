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

