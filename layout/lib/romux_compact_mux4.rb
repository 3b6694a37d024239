# Compact-row primitives (KLayout Ruby) for cells drawn column by column: a row island whose
# gates and contacted strips sit at given x (shared diffusion with wide, singly contacted
# regions where the layout needs room), distances derived from the kit rules of
# tech/template.yaml, and Via1/Via2/Metal3 helpers for a cell's inner routing.
# Used by cells/tgmux4/tgmux4.rb; every length comes from the template (no literal here).
require_relative 'romux_layout'
require_relative 'romux_compact'

module Romux
  # centre-to-centre distances derived from the rules (um)
  module Compact
    module_function

    # gate centre to the centre of the contacted strip beside it (Cnt.f)
    def gs(l)
      R['Cnt_f'] + R['Cnt_a'] / 2 + l / 2
    end

    # two vertical strip-width Metal1 wires (M1.b)
    def pj
      D['strip_w'] + R['M1_b']
    end

    # a gate pad's centre to a foreign gate's centre (Gat.b)
    def pp(l)
      D['pad'] / 2 + R['Gat_b'] + l / 2
    end

    # strip centre to strip centre across an Activ break (Act.b)
    def brk
      R['Cnt_a'] + 2 * R['Cnt_c'] + R['Act_b']
    end

    # strip centre to its island's end (Cnt.c)
    def edge
      R['Cnt_c'] + R['Cnt_a'] / 2
    end

    # Via1 landing half length (V1.a / 2 + M2.c1)
    def v1e
      R['V1_a'] / 2 + R['M2_c1']
    end

    def grid_up(v, g = R['grid'])
      Romux.snap(v, g)
    end

    def grid_down(v, g = R['grid'])
      (v / g + 1e-9).floor * g
    end
  end

  class Cell
    # A row island with explicit positions: Activ x0..x1 of width w (device row of kind in half),
    # gates [[net, xc, l], ...] and contacted strips [[net, xc], ...]. Wide diffusion between a
    # gate and a contact is legal (one contact per strip). Returns an Island for gate_pad/sx.
    def row_island(kind, half, w, x0, x1, gates, strips, name:, gate_tags: nil)
      y0, y1 = kind == :n ? [D['n_y0'], D['n_y0'] + w] : [D['p_y1'] - w, D['p_y1']]
      raise "#{@name}: #{name} narrower than a contact strip" if w < R['Cnt_a'] + 2 * R['Cnt_c'] - 1e-9
      hbox('Activ', half, x0, y0, x1, y1, tag: "activ:#{name}")
      gx = gates.map { |net, xc, l| [net, xc - l / 2, xc + l / 2] }
      gx.each_with_index do |(_, a, b), i|
        tg = gate_tags ? gate_tags[i] : "gate:#{name}"
        hbox('GatPoly', half, a, y0 - R['Gat_c'], b, y1 + R['Gat_c'], tag: tg)
      end
      strips.each do |net, xc|
        contacts(half, xc - R['Cnt_a'] / 2, y0, y1, net, name)
      end
      check_row(name, x0, x1, gx, strips)
      Island.new(kind, half, x0, x1, y0, y1, strips.map { |n, x| [n, x] }, gx, y0, y1)
    end

    # rule guard for row_island: contacts Cnt.f from every gate, Cnt.c inside the Activ
    def check_row(name, x0, x1, gx, strips)
      c = R['Cnt_a'] / 2
      strips.each do |net, x|
        raise "#{@name}: #{name} strip #{net} leaves its Activ" if x - c < x0 + R['Cnt_c'] - 1e-6 || x + c > x1 - R['Cnt_c'] + 1e-6
        gx.each do |_, a, b|
          d = [a - (x + c), (x - c) - b].max
          raise "#{@name}: #{name} strip #{net} closer than Cnt.f to a gate" if d < R['Cnt_f'] - 1e-6
        end
      end
    end

    # Metal1 extent (half-local y) of a contacted strip of isl, as contacts() draws it
    def strip_m1(isl)
      pitch = R['Cnt_a'] + R['Cnt_b']
      n = ((isl.y1 - isl.y0 - 2 * R['Cnt_c'] + R['Cnt_b']) / pitch + 1e-9).floor
      span = n * R['Cnt_a'] + (n - 1) * R['Cnt_b']
      ys = isl.y0 + (isl.y1 - isl.y0 - span) / 2
      [ys - R['M1_c1'], ys + span + R['M1_c1']]
    end

    # an island's centre in half-local y (romux_layout.rb's mid gives it in cell y)
    def lmid(isl)
      (isl.y0 + isl.y1) / 2
    end

    # GatPoly box in half-local y
    def poly(half, x1, y1, x2, y2, tag: nil)
      hbox('GatPoly', half, x1, y1, x2, y2, tag: tag)
    end

    # m2_path: romux_compact.rb (one definition for every generator)

    # Metal3 wire (cell coords) of M3.a width, half a width past its ends
    def m3_path(pts, tag: nil)
      s = R['M3_a'] / 2
      pts.each_cons(2) do |(xa, ya), (xb, yb)|
        box('Metal3', [xa, xb].min - s, [ya, yb].min - s, [xa, xb].max + s, [ya, yb].max + s, tag: tag)
      end
    end

    # Via2 with Metal2 and Metal3 landings along dir (:h or :v): V2.c1 at the ends, V2.c aside
    def via2_land(x, y, dir: :h, tag: nil)
      g = R['grid']
      x = (x / g).round * g
      y = (y / g).round * g
      v = R['V2_a'] / 2
      box('Via2', x - v, y - v, x + v, y + v, tag: tag)
      e = v + R['V2_c1']
      s = [v + R['V2_c'], R['M2_a'] / 2, R['M3_a'] / 2].max
      %w[Metal2 Metal3].each do |l|
        dir == :h ? box(l, x - e, y - s, x + e, y + s, tag: tag) : box(l, x - s, y - e, x + s, y + e, tag: tag)
      end
    end
  end
end
