# Compact drawing primitives for the mux2 families (aoimux2, tgmux2, fsmux2).
#
# A compact cell places its devices in rows of shared diffusion ("rows") in both halves, each
# strip with its own contact plan, gate contacts ("pads") in the channel between the N and P
# rows, and joins them with Metal1 first and Metal2 only across the VDD rail or where Metal1
# cannot pass. Coordinates given to the half-aware methods are half-local (the upper half is
# the mirror image about the VDD line), as in layout/lib/romux_layout.rb.
#
# Derived lengths (all from tech/template.yaml rules):
#   pitch(l)   contacted gate pitch: Cnt_a + 2 Cnt_f + l
#   head       Activ beyond a strip centre at a row end: Cnt_a/2 + Cnt_c
#   pad_off(l) a pad beside its gate, shifted toward the strip column on the side away from
#              the gate's neighbour, clears that neighbour's poly by Gat_b
#   land       Via1 landing half height: V1_a/2 + V1_c1
require_relative 'romux_layout'

module Romux
  Row = Struct.new(:kind, :half, :x0, :x1, :y0, :y1, :strips, :gates, :cy0, :cy1, :m1, :xs)

  class CompactCell < DeviceCell
    def pitch(l)
      R['Cnt_a'] + 2 * R['Cnt_f'] + l
    end

    def head
      R['Cnt_a'] / 2 + R['Cnt_c']
    end

    def pad_off(l)
      R['Gat_b'] + D['pad'] / 2 + l / 2 - pitch(l) / 2
    end

    # Activ to the cell's side edge: half an Act.b, and pSD.c inside the PMOS band's pSD
    def edge_clear
      [R['Act_b'] / 2, R['pSD_c'] - T['nwell']['psd_x_overhang']].max
    end

    def land
      R['V1_a'] / 2 + R['V1_c1']
    end

    def cpitch
      R['Cnt_a'] + R['Cnt_b']
    end

    def grid
      T['pins']['x_grid']
    end

    # lowest Via1 centre whose Metal2 landing (vertical) stays above the STSCL bias band
    def m2_floor
      T['bias_tracks']['VBP'][0] + T['bias_tracks']['width'] / 2 + R['M2_b']
    end

    def m2_ceiling
      H - m2_floor
    end

    def via_low
      m2_floor + R['V1_a'] / 2 + R['M2_c1']
    end

    def tracks(half)
      T['metal2_tracks'][half == :upper ? 'upper' : 'lower']
    end

    # a half's Metal2 track y, indexed from the VSS side (0) toward the VDD line, half-local
    def trk(i)
      T['metal2_tracks']['lower'][i]
    end

    # one row of shared diffusion. x0: first strip centre; w: gate width; l: gate length;
    # gates: nets (one per gate); diffs: nets per diffusion region: a net (contacted strip),
    # :open (uncontacted, contacted spacing, so it lines up with a contacted strip of the
    # other row) or nil (uncontacted series node at Gat_b);
    # cgap: contact-to-gate distance (Cnt_f; Gat_d + Cnt_c where a strip's Activ widens);
    # cont: {diff index => spec}, spec = {n:, at: :outer|:inner|y_centre, narrow: bool}.
    # A contact placed (at:) beyond the gate width widens the Activ under its strip only
    # (dog-bone; needs cgap >= Gat_d + Cnt_c). Contacts default to as many as fit, from the
    # row's outer edge (rail side).
    # lead: x where the row's Activ starts left of its first gate (at least Act_c before it);
    # the first strip's full head is then drawn only over its contacts (an L-shaped end that
    # leaves the channel corner free, e.g. for a gate pad beside the row)
    def row(kind, half, x0, w, l, gates, diffs, name:, cont: {}, cgap: R['Cnt_f'], lead: nil)
      y0, y1 = kind == :n ? [D['n_y0'], D['n_y0'] + w] : [D['p_y1'] - w, D['p_y1']]
      reg = ->(d) { d.nil? ? R['Gat_b'] : R['Cnt_a'] + 2 * cgap }
      xs = [x0]
      (1...diffs.size).each { |i| xs << xs[-1] + reg.(diffs[i - 1]) / 2 + l + reg.(diffs[i]) / 2 }
      if lead
        ga = xs[0] + (diffs[0].nil? ? R['Gat_b'] : R['Cnt_a'] + 2 * cgap) / 2
        raise "#{@name}: lead of #{name} leaves less than Act.c before its first gate" if ga - lead < R['Act_c'] - 1e-9
      end
      hbox('Activ', half, lead || xs.first - head, y0, xs.last + head, y1, tag: "activ:#{name}")
      gx = gates.each_with_index.map do |g, i|
        a = xs[i] + reg.(diffs[i]) / 2
        hbox('GatPoly', half, a, y0 - R['Gat_c'], a + l, y1 + R['Gat_c'], tag: "gate:#{name}")
        [g, a, a + l]
      end
      strips = []
      m1 = {}
      diffs.each_with_index do |net, i|
        next if net.nil? || net == :open
        spec = cont[i] || {}
        ys = cont_ys(kind, y0, y1, spec)
        c = R['Cnt_a'] / 2
        ys.each do |yc|
          hbox('Cont', half, xs[i] - c, yc - c, xs[i] + c, yc + c, tag: "cont:#{net}:#{name}")
        end
        ea, eb = ys.min - c - R['Cnt_c'], ys.max + c + R['Cnt_c']
        if lead && i.zero?
          hbox('Activ', half, xs[i] - head, ea, xs[i] + head, eb)
        elsif ea < y0 - 1e-9 || eb > y1 + 1e-9
          hbox('Activ', half, xs[i] - head, [ea, y0].min, xs[i] + head, [eb, y1].max)
        end
        mw = spec[:narrow] ? c : D['strip_w'] / 2
        my0 = ys.min - c - R['M1_c1']
        my1 = ys.max + c + R['M1_c1']
        hbox('Metal1', half, xs[i] - mw, my0, xs[i] + mw, my1)
        strips << [net, xs[i]]
        m1[i] = [my0, my1]
      end
      Row.new(kind, half, xs.first - head, xs.last + head, y0, y1, strips, gx, y0, y1, m1, xs)
    end

    # x extent of a row's diffs (without drawing)
    def row_xs(x0, l, diffs, cgap: R['Cnt_f'])
      reg = ->(d) { d.nil? ? R['Gat_b'] : R['Cnt_a'] + 2 * cgap }
      xs = [x0]
      (1...diffs.size).each { |i| xs << xs[-1] + reg.(diffs[i - 1]) / 2 + l + reg.(diffs[i]) / 2 }
      xs
    end

    # pads for several gates of a row on one contact (each gate bridged to the pad)
    def cpads(row, gis, x, y, net)
      r = nil
      gis.each { |gi| r = cpad(row, gi, x, y, net) }
      r
    end

    def cont_ys(kind, y0, y1, spec)
      # a gate narrower than a contactable strip still gets one contact (its strip's Activ
      # widens around it: dog-bone, see row)
      nmax = [((y1 - y0 - 2 * R['Cnt_c'] + R['Cnt_b']) / cpitch + 1e-9).floor, 1].max
      n = [spec[:n] || nmax, nmax].min
      at = spec[:at] || :outer
      return [at] if at.is_a?(Numeric)
      c = R['Cnt_c'] + R['Cnt_a'] / 2
      outer_from_bottom = (kind == :n) == (at == :outer)
      n.times.map { |k| outer_from_bottom ? y0 + c + k * cpitch : y1 - c - k * cpitch }
    end

    # a poly pad on its own (a poly line's end): GatPoly square centred (x, y) (half-local), its
    # Cont (tagged cont:<net>:pad) and Metal1; returns the Metal1 [y0, y1]
    def pad(half, x, y, net)
      p = D['pad'] / 2
      c = R['Cnt_a'] / 2
      hbox('GatPoly', half, x - p, y - p, x + p, y + p)
      hbox('Cont', half, x - c, y - c, x + c, y + c, tag: "cont:#{net}:pad")
      m = c + R['M1_c1']
      hbox('Metal1', half, x - D['strip_w'] / 2, y - m, x + D['strip_w'] / 2, y + m)
      [y - m, y + m]
    end

    # a gate contact: a pad (above) and a poly bridge at the pad's height from gate gi of row to
    # the pad; the gate is stretched to the pad height when the pad lies beyond its row end cap
    def cpad(row, gi, x, y, net, m1_to: nil)
      half = row.half
      _, a, b = row.gates[gi]
      p = D['pad'] / 2
      hbox('GatPoly', half, [x - p, a].min, y - p, [x + p, b].max, y + p)
      ge = row.kind == :n ? row.y1 : row.y0
      hbox('GatPoly', half, a, ge, b, y)
      pad(half, x, y, net)
    end

    # Metal1 rectangle, half-local, strip-wide vertical (x centre) from y1 to y2
    def v1(half, x, y1, y2, tag: nil, narrow: false)
      w = narrow ? R['Cnt_a'] / 2 : D['strip_w'] / 2
      ya, yb = [y1, y2].minmax
      hbox('Metal1', half, x - w, ya, x + w, yb, tag: tag)
    end

    # Metal1 horizontal bar, half-local, strip-wide, y centre
    def h1(half, y, x1, x2, tag: nil)
      w = D['strip_w'] / 2
      xa, xb = [x1, x2].minmax
      hbox('Metal1', half, xa, y - w, xb, y + w, tag: tag)
    end

    # Via1 at (x, half-local y)
    def hvia(half, x, y, dir: :v, tag: nil)
      via(x, yy(half, y), dir: dir, tag: tag)
    end

    # Metal2 rectangle in cell coordinates
    def m2box(x1, y1, x2, y2, tag: nil)
      box('Metal2', x1, y1, x2, y2, tag: tag)
    end

    # vertical Metal2 wire of M2_a width between two via centres (cell y), ends covered by
    # the vias' landings
    def m2col(x, y1, y2, tag: nil)
      s = R['M2_a'] / 2
      ya, yb = [y1, y2].minmax
      m2box(x - s, ya, x + s, yb, tag: tag)
    end

    # horizontal Metal2 wire of M2_a width between two x (centres of verticals or vias)
    def m2row(y, x1, x2, tag: nil)
      s = R['M2_a'] / 2
      xa, xb = [x1, x2].minmax
      m2box(xa - s, y - s, xb + s, y + s, tag: tag)
    end

    # strip to its rail: VSS (N, outer edge of the half) or VDD (P, the middle line)
    def rail_strip(row, x, my)
      if row.kind == :n
        v1(row.half, x, 0.0, my[1])
      else
        v1(row.half, x, my[0], MID)
      end
    end

    # pin on Metal1 from y1 to y2 half-local
    def hpin(half, net, x, y1, y2)
      a, b = [yy(half, y1), yy(half, y2)].sort
      pin(net, x, a, b)
    end

    def snap_up(v, g)
      (v / g - 1e-9).ceil * g
    end
  end
end
