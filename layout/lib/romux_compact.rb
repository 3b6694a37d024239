# Compact-layout primitives for the romux generators (on top of romux_layout.rb).
# Double-height cells place devices in both halves: each half has its own NMOS row (by the
# VSS rail) and PMOS row (by the VDD rail), and the channel between them carries gate
# contacts, N-P joins and the Via1 landings of the few Metal2 jumpers that cross the VDD rail.
require_relative 'romux_layout'

module Romux
  class Cell
    # Activ keep-off from a side edge: half of Act.b, so abutted cells keep Act.b, and far
    # enough in for the PMOS band's pSD (psd_x_overhang past the edge) to enclose it by pSD.c
    def edge_x
      [R['Act_b'] / 2, R['pSD_c'] - T['nwell']['psd_x_overhang']].max
    end

    # Cont on a gate's own poly (the gate wide enough for Cnt.a + 2 Cnt.d) at cell (x, y),
    # with a Metal1 landing. The poly must run through (x, y) (e.g. a join_gate in the channel).
    def poly_cont(x, y, net, tag: nil)
      c = R['Cnt_a'] / 2
      box('Cont', x - c, y - c, x + c, y + c, tag: tag || "cont:#{net}:pad")
      m = c + R['M1_c1']
      box('Metal1', x - D['strip_w'] / 2, y - m, x + D['strip_w'] / 2, y + m)
    end

    # vertical Metal2 jumper between two Via1 (cell y), vertical landings; never enters the
    # STSCL bias band (template bias_tracks: CMOS cells keep Metal2 inside [lo, hi])
    def jumper(x, y1, y2, tag: nil)
      lo, hi = m2_band
      e = R['V1_a'] / 2 + R['M2_c1']
      [y1, y2].each do |y|
        raise "#{@name}: Via1 at y=#{y} puts Metal2 in the bias band" if y - e < lo - 1e-9 || y + e > hi + 1e-9
        via(x, y, dir: :v)
      end
      m2v(x, y1, y2, tag: tag)
    end

    # the y range CMOS Metal2 may use: between the innermost bias tracks' copies plus M2.b
    def m2_band
      b = T['bias_tracks']
      ys = BIAS.flat_map { |n| b[n] }
      lo = ys.select { |y| y < MID }.max + b['width'] / 2 + R['M2_b']
      hi = ys.select { |y| y > MID }.min - b['width'] / 2 - R['M2_b']
      [lo, hi]
    end

    # smallest pin-grid x at or above v
    def grid_at_or_above(v)
      Romux.snap(v, T['pins']['x_grid'])
    end

    # pin top/bottom that holds the Via1 landing of a Metal2 track y
    def via_reach(y, up)
      m = R['V1_a'] / 2 + R['V1_c1']
      up ? y + m : y - m
    end
  end
end

module Romux
  class Cell
    # Metal2 path through points (cell coords), each leg horizontal or vertical, square
    # corners (legs extend by half the wire width); the ends land on Via1 landings
    def m2_path(pts, tag: nil)
      s = R['M2_a'] / 2
      pts.each_cons(2) do |(xa, ya), (xb, yb)|
        next if (xa - xb).abs < 1e-9 && (ya - yb).abs < 1e-9
        box('Metal2', [xa, xb].min - s, [ya, yb].min - s, [xa, xb].max + s, [ya, yb].max + s, tag: tag)
      end
    end
  end
end
