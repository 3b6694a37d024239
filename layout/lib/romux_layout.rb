# romux layout generator library (KLayout Ruby, run with klayout -zz -r).
#
# Reads tech/template.yaml and draws on the kit's layers by name. A cell is built by a fixed
# sequence of named steps (Cell#build): pins, devices, rails, placement, routing, labels.
# All lengths are um; every number comes from the template.
#
# Named shapes: a shape may carry a tag ("cont:<net>:<i>", "tie:MLP", "bias:VBN1:left"...),
# written to the GDS as a property (tech/template.yaml shape_tags) so that a test script can find
# it in a copy (tests/faults/); the generators draw every shape, tagged or not.
require 'yaml'

module Romux
  CELLS = []   # [class, name, args] registered by the generators
  ROOT = File.expand_path('../..', __dir__)
  T = YAML.load_file(ENV['ROMUX_TEMPLATE'] || File.join(ROOT, 'tech', 'template.yaml'))
  R = T['rules']
  SITE_W = T['site']['width']
  H = T['site']['height']
  MID = H / 2.0
  D = T['devices']
  TAG_KEY = T['shape_tags']['property']   # GDS property attribute of a shape's tag
  RAIL_LINES = (T['rails'].keys - ['width']).flat_map { |n| T['rails'][n].map { |y| [n, y] } }   # [net, y]

  # half-height of the rail bands (tech/template.yaml rail_bands): over the band's layers, the
  # largest pdn_stack pad or cut half-height plus that layer's spacing rule
  def self.rail_band_half
    st = T['pdn_stack']
    T['rail_bands']['layers'].map do |n|
      half = if st['pads'].key?(n)
               st['pads'][n].map { |_, h| h / 2.0 }.max
             else
               st['cuts'].fetch(n)[0] / 2.0
             end
      half + R.fetch(T['rail_bands']['spacing'].fetch(n))
    end.max
  end

  # the platform's follow-pin via stack (tech/template.yaml pdn_stack) centred at (xc, yc) um in
  # `cell` of `layout`: every pad and cut row, and TopMetal1 as one pad probe_topmetal1 tall
  def self.draw_stack(layout, cell, xc, yc)
    st = T['pdn_stack']
    d = ->(v) { (v / layout.dbu).round }
    put = ->(n, w, h, x = xc) { cell.shapes(layout.layer(*T['layers'].fetch(n))).insert(RBA::Box.new(d.call(x - w / 2.0), d.call(yc - h / 2.0), d.call(x + w / 2.0), d.call(yc + h / 2.0))) }
    st['pads'].each do |n, boxes|
      next if n == 'TopMetal1'
      boxes.each { |w, h| put.call(n, w, h) }
    end
    put.call('TopMetal1', st['stripe_width'], R.fetch(st['probe_topmetal1']))
    st['cuts'].each do |n, (a, k, pitch)|
      k.times { |i| put.call(n, a, a, xc + (i - (k - 1) / 2.0) * pitch) }
    end
  end

  def self.snap(v, g = SITE_W)
    (v / g - 1e-9).ceil * g
  end

  # one device island: a strip of Activ with gates in series/parallel
  # diffs: nets of the diffusion regions (nil = uncontacted series node), gates: [[net, l], ...]
  # y0..y1: the gate (channel) width; cy0..cy1: the Activ under the contact strips (wider than
  # the gate when w is below a contactable strip: a dog-bone island, see Cell#island)
  Island = Struct.new(:kind, :half, :x0, :x1, :y0, :y1, :strips, :gates, :cy0, :cy1)

  class Cell
    attr_reader :name, :layout, :cell

    STEPS = %i[pins devices placement rails routing labels].freeze

    def initialize(layout, name)
      @layout = layout
      @name = name
      @cell = layout.create_cell(name)
      @pins = []
      @width = nil
    end

    # ---- the fixed build sequence; subclasses define the step methods ----
    def build
      STEPS.each { |s| send(s) }
      mirror_edges
      self
    end

    # layers whose shapes at the side edges are mirrored about the VDD line (a cell whose
    # CMOS band sits in one half only: so an MX-flipped cell meets an R0 neighbour as an R0 one)
    def edge_mirror_layers
      []
    end

    # each layer of edge_mirror_layers: its shapes within a minimum-width NWell (NW.a from the
    # well's overhang) of each side edge, mirrored about MID and added
    def mirror_edges
      return if edge_mirror_layers.empty?
      reach = R['NW_a'] - T['nwell']['x_overhang']
      w = dbu(@width)
      big = dbu(H) * 4
      clip = RBA::Region.new(RBA::Box.new(-big, -big, dbu(reach), big))
      clip.insert(RBA::Box.new(w - dbu(reach), -big, w + big, big))
      mir = RBA::Trans.new(RBA::Trans::M0, 0, dbu(H))
      edge_mirror_layers.each do |n|
        # the shapes as geometry alone (a Region of the cell's own shapes would keep their tag
        # properties and merge only equally tagged pieces)
        reg = RBA::Region.new(@cell.begin_shapes_rec(li(n))).merged & clip
        reg.transformed(mir).each { |p| @cell.shapes(li(n)).insert(p) }
      end
    end

    def pins; end
    def devices; end
    def placement; end
    def routing; end

    def width
      @width
    end

    def width=(w)
      @width = Romux.snap(w)
    end

    # ---- drawing primitives ----
    def li(name)
      l, d = T['layers'][name]
      @layout.layer(l, d)
    end

    def dbu(v)
      ((v / R['grid']).round * R['grid'] / @layout.dbu).round
    end

    # half-local y -> cell y (the upper half is the mirror image about MID)
    def yy(half, y)
      half == :upper ? H - y : y
    end

    def box(layer, x1, y1, x2, y2, tag: nil)
      xa, xb = [x1, x2].minmax
      ya, yb = [y1, y2].minmax
      s = @cell.shapes(li(layer)).insert(RBA::Box.new(dbu(xa), dbu(ya), dbu(xb), dbu(yb)))
      s.set_property(TAG_KEY, tag) if tag
    end

    def hbox(layer, half, x1, y1, x2, y2, tag: nil)
      box(layer, x1, yy(half, y1), x2, yy(half, y2), tag: tag)
    end

    def text(layer, s, x, y)
      t = RBA::Text.new(s, dbu(x), dbu(y))
      t.size = dbu(T['pins']['text_size'])
      @cell.shapes(li(layer)).insert(t)
    end

    # Metal1 wire of the strip width, vertical, ends given as centre line y (cell coords)
    def m1v(x, y1, y2, tag: nil)
      w = D['strip_w'] / 2
      ya, yb = [y1, y2].minmax
      yb = ya + min_m1_len if yb - ya < min_m1_len
      box('Metal1', x - w, ya, x + w, yb, tag: tag)
    end

    def m1h(y, x1, x2, tag: nil)
      w = D['strip_w'] / 2
      box('Metal1', x1, y - w, x2, y + w, tag: tag)
    end

    def min_m1_len
      Romux.snap(R['M1_d'] / D['strip_w'], R['grid'])
    end

    # Via1 with a vertical Metal1 landing and a Metal2 landing along `dir` (:h or :v)
    def via(x, y, dir: :h, tag: nil)
      g = R['grid']
      y = (y / g).round * g
      x = (x / g).round * g
      v = R['V1_a'] / 2
      box('Via1', x - v, y - v, x + v, y + v, tag: tag)
      m1 = v + R['V1_c1']
      box('Metal1', x - D['strip_w'] / 2, y - m1, x + D['strip_w'] / 2, y + m1, tag: tag)
      e = v + R['M2_c1']
      s = R['M2_a'] / 2
      if dir == :h
        box('Metal2', x - e, y - s, x + e, y + s, tag: tag)
      else
        box('Metal2', x - s, y - e, x + s, y + e, tag: tag)
      end
    end

    # Metal2 wire between via centres (adds the end-of-line enclosure)
    def m2h(y, x1, x2, tag: nil)
      xa, xb = [x1, x2].minmax
      e = R['V1_a'] / 2 + R['M2_c1']
      s = R['M2_a'] / 2
      # a short wire grows symmetrically to M2.d
      g = [Romux.snap((R['M2_d'] / R['M2_a'] - (xb - xa + 2 * e)) / 2, R['grid']), 0].max
      box('Metal2', xa - e - g, y - s, xb + e + g, y + s, tag: tag)
    end

    def m2v(x, y1, y2, tag: nil)
      ya, yb = [y1, y2].minmax
      e = R['V1_a'] / 2 + R['M2_c1']
      s = R['M2_a'] / 2
      box('Metal2', x - s, ya - e, x + s, yb + e, tag: tag)
    end

    # ---- devices ----
    # x0: left Activ edge; w: width (um); gates: [[net, l]...]; diffs: nets (nil = no contact)
    # A gate narrower than a contactable strip (Cnt_a + 2 Cnt_c) gets a dog-bone island: the
    # Activ widens to that height under each contact strip (from the row's outer edge, so the
    # end caps keep their clearance) and the strips step back from the gates to Gat_d + Cnt_c,
    # so the wide Activ keeps Gat.d from the gate poly.
    # spans: {strip index => [y0, y1]} (half-local) limits that strip's contacts and Metal1 to
    # a part of the Activ height (a Metal1 bar passes beside its end); ybase: the row's outer
    # Activ edge when not the template's (n_y0 / p_y1)
    # sd_ext: extra diffusion between each gate and its contacted strips (per gate, or per gate
    # [before, after]) (a minimum-length gate
    # then gets a grid pad column above it, clear of both strips' Metal1: see Cell#sel_ext)
    # ws: a width per gate (a stepped island, e.g. a narrow switch over a wide long tail device):
    # each diffusion is as wide as its wider gate; an uncontacted node between gates of
    # different widths steps in its middle. w is then ignored.
    def island(kind, half, x0, w, gates, diffs, name: nil, gate_tags: nil, spans: {}, ybase: nil, ws: nil, sd_ext: 0.0)
      ws ||= [w] * gates.size
      ext = (sd_ext.is_a?(Array) ? sd_ext : [sd_ext] * gates.size).map { |e| e.is_a?(Array) ? e : [e, e] }
      w = ws.max
      base = kind == :n ? (ybase || D['n_y0']) : (ybase || D['p_y1'])
      yspan = ->(ww) { kind == :n ? [base, base + ww] : [base - ww, base] }
      y0, y1 = yspan.call(w)
      cw = R['Cnt_a'] + 2 * R['Cnt_c']
      neck = w < cw - 1e-9
      cy0, cy1 = !neck ? [y0, y1] : (kind == :n ? [y0, y0 + cw] : [y1 - cw, y1])
      off = neck ? R['Gat_d'] + R['Cnt_c'] : R['Cnt_f']
      x = x0
      strips = []
      gx = []
      segs = []     # [xa, xb, width] of the Activ
      diffs.each_with_index do |net, i|
        first = i.zero?
        last = i == diffs.size - 1
        xs = x
        dw = [first ? nil : ws[i - 1], last ? nil : ws[i]].compact.max
        # a stepped island's strip narrower than a contact: its own dog-bone
        sneck = ws.uniq.size > 1 && dw < cw - 1e-9
        soff = sneck ? R['Gat_d'] + R['Cnt_c'] : off
        # a contacted step: its contacts keep Cnt.c from the step (Gat.d from the narrow gate)
        step = !first && !last && (ws[i - 1] - ws[i]).abs > 1e-9
        sl = step && ws[i - 1] < ws[i] ? [soff, R['Gat_d'] + R['Cnt_c']].max : soff
        sr = step && ws[i - 1] > ws[i] ? [soff, R['Gat_d'] + R['Cnt_c']].max : soff
        if net
          cx = first ? x + R['Cnt_c'] : x + sl + ext[i - 1][1]
          sy0, sy1 = spans[i] || (sneck ? yspan.call(cw) : (dw < w - 1e-9 ? yspan.call(dw) : [cy0, cy1]))
          strips << [net, cx + R['Cnt_a'] / 2, [sy0, sy1]]
          contacts(half, cx, sy0, sy1, net, name)
          hbox('Activ', half, cx - R['Cnt_c'], cy0, cx + R['Cnt_a'] + R['Cnt_c'], cy1) if neck
          hbox('Activ', half, cx - R['Cnt_c'], sy0, cx + R['Cnt_a'] + R['Cnt_c'], sy1) if sneck
          x = cx + R['Cnt_a'] + (last ? R['Cnt_c'] : sr + ext[i][0])
        elsif !first && !last && (ws[i - 1] - ws[i]).abs > 1e-9
          # a step: the wide part keeps Act.c past its gate, the step Gat.d from the narrow
          # gate's poly
          x += [R['Gat_b'], R['Gat_d'] + R['Act_c']].max
        else
          x += R['Gat_b']
        end
        if !first && !last && (ws[i - 1] - ws[i]).abs > 1e-9
          # the step keeps Gat.d from the narrow gate's end cap (a contacted strip steps right
          # beside that gate, its contacts in the wide part)
          xm = ws[i - 1] < ws[i] ? xs + R['Gat_d'] : x - R['Gat_d']
          segs << [xs, xm, ws[i - 1]] << [xm, x, ws[i]]
        else
          segs << [xs, x, dw]
        end
        next if last
        l = gates[i][1]
        gx << [gates[i][0], x, x + l, ws[i]]
        segs << [x, x + l, ws[i]]
        x += l
      end
      if ws.uniq.size == 1
        hbox('Activ', half, x0, y0, x, y1, tag: "activ:#{name}")
      else
        segs.each { |a, b, ww| hbox('Activ', half, a, yspan.call(ww)[0], b, yspan.call(ww)[1], tag: "activ:#{name}") }
      end
      if kind == :p
        # pSD over the PMOS is drawn as the row band (rails step); nothing here
      end
      gx.each_with_index do |(_, a, b, ww), i|
        tg = gate_tags ? gate_tags[i] : "gate:#{name}"
        ga, gb = yspan.call(ww)
        hbox('GatPoly', half, a, ga - R['Gat_c'], b, gb + R['Gat_c'], tag: tg)
      end
      if ws.uniq.size > 1 && ws.min < cw - 1e-9    # a dog-bone strip may reach past the widest gate
        cy0, cy1 = kind == :n ? [y0, [y1, y0 + cw].max] : [[y0, y1 - cw].min, y1]
      end
      Island.new(kind, half, x0, x, y0, y1, strips, gx.map { |g| g[0, 3] }, cy0, cy1)
    end

    def contacts(half, cx, y0, y1, net, name)
      pitch = R['Cnt_a'] + R['Cnt_b']
      n = ((y1 - y0 - 2 * R['Cnt_c'] + R['Cnt_b']) / pitch + 1e-9).floor
      span = n * R['Cnt_a'] + (n - 1) * R['Cnt_b']
      ys = y0 + (y1 - y0 - span) / 2
      n.times do |k|
        y = ys + k * pitch
        hbox('Cont', half, cx, y, cx + R['Cnt_a'], y + R['Cnt_a'], tag: "cont:#{net}:#{name}")
      end
      yb = ys - R['M1_c1']
      yt = ys + span + R['M1_c1']
      c = cx + R['Cnt_a'] / 2
      s = D['strip_w'] / 2
      hbox('Metal1', half, c - s, yb, c + s, yt)
    end

    # island width for a row of gates/diffs (without drawing)
    def self.island_w(gates, diffs)
      w = 0
      diffs.each_with_index do |net, i|
        first = i.zero?
        last = i == diffs.size - 1
        w += net ? (first ? R['Cnt_c'] : R['Cnt_f']) + R['Cnt_a'] + (last ? R['Cnt_c'] : R['Cnt_f']) : R['Gat_b']
        w += gates[i][1] unless last
      end
      w
    end

    # pad y (half-local, centre of its Cont) for a gate of island isl: :n side above the NMOS,
    # :p side below the PMOS
    def pad_y(isl)
      c = R['Cnt_a'] / 2
      isl.kind == :n ? isl.cy1 + D['pad_clear'] + c : isl.cy0 - D['pad_clear'] - c
    end

    # gate pad: Cont on a GatPoly pad at (xp, pad_y), a poly stub back to gate gi of island isl
    # (the gate poly is stretched to the stub). Returns the pad's Metal1 y range (cell coords).
    # tag: names the poly that crosses the device (with the island's gate_tags; deleting both
    # removes the transistor: its source and drain become one diffusion)
    def gate_pad(isl, gi, xp, net, yc: nil, tag: nil)
      half = isl.half
      yc ||= pad_y(isl)
      _, a, b = isl.gates[gi]
      p = D['pad'] / 2
      hbox('GatPoly', half, xp - p, yc - p, xp + p, yc + p)
      hbox('GatPoly', half, [xp, a].min, yc - p, [xp, b].max, yc + p)
      ge = isl.kind == :n ? isl.y0 - R['Gat_c'] : isl.y1 + R['Gat_c']
      hbox('GatPoly', half, a, ge, b, yc, tag: tag)
      c = R['Cnt_a'] / 2
      hbox('Cont', half, xp - c, yc - c, xp + c, yc + c, tag: "cont:#{net}:pad")
      m = c + R['M1_c1']
      hbox('Metal1', half, xp - D['strip_w'] / 2, yc - m, xp + D['strip_w'] / 2, yc + m)
      [yy(half, yc - m), yy(half, yc + m)].sort
    end

    # one GatPoly gate shared by an NMOS and the PMOS above it (same x)
    def join_gate(n, p, gi)
      _, a, b = n.gates[gi]
      hbox('GatPoly', n.half, a, n.y1, b, p.y0)
    end

    # strip x of net in island
    def sx(isl, net)
      s = isl.strips.find { |n, _| n == net }
      raise "#{@name}: no strip #{net}" unless s
      s[1]
    end

    # Metal1 from a contacted strip to its rail (VSS at the half's outer edge, VDD at MID)
    def to_rail(isl, net)
      x = sx(isl, net)
      rail = net == 'VDD' ? MID : yy(isl.half, 0.0)
      m1v(x, rail, yy(isl.half, (isl.y0 + isl.y1) / 2))
    end

    # Metal1 joining the NMOS and PMOS strips of a net (through the gate-pad band)
    def join_np(n, p, net)
      x = sx(n, net)
      raise "#{@name}: strips of #{net} not aligned" unless (sx(p, net) - x).abs < 1e-6
      m1v(x, yy(n.half, (n.y0 + n.y1) / 2), yy(p.half, (p.y0 + p.y1) / 2))
    end

    # ---- the standard steps every cell shares ----
    def rails
      w = @width
      rw = T['rails']['width'] / 2
      T['rails']['VSS'].each { |y| box('Metal1', 0, y - rw, w, y + rw, tag: 'rail:VSS') }
      T['rails']['VDD'].each { |y| box('Metal1', 0, y - rw, w, y + rw, tag: 'rail:VDD') }
      taps
      box('prBoundary', 0, 0, w, H)
    end

    # continuous tap strips: ptap under each VSS rail, ntap under VDD (CMOS cells)
    def taps(ntap: true)
      w = @width
      th = T['taps']['height'] / 2
      pe = T['taps']['psd_enclosure']
      T['rails']['VSS'].each do |y|
        box('Activ', 0, y - th, w, y + th, tag: 'ptap')
        # pSD.k: a narrow cell's tap pSD grows toward the cell inside until it has the area
        grow = [R['pSD_k'] / (w + 2 * pe) - 2 * (th + pe), 0].max
        inward = y < MID ? grow : -grow
        box('pSD', -pe, y - th - pe + [inward, 0].min, w + pe, y + th + pe + [inward, 0].max)
        tap_conts(y, 'VSS')
      end
      return unless ntap
      y = MID
      ntap_pieces(w).each { |a, b| box('Activ', a, y - th, b, y + th, tag: 'ntap') }
      tap_conts(y, 'VDD', skip: ntap_cuts(w))
      nw = T['nwell']
      box('NWell', -nw['x_overhang'], nw['y0'], w + nw['x_overhang'], H - nw['y0'], tag: 'nwell:VDD')
      # PMOS pSD band in each half: from the well edge to the ntap keep-out
      top = MID - th - pe
      [[:lower], [:upper]].each do |(half)|
        hbox('pSD', half, -nw['psd_x_overhang'], nw['y0'], w + nw['psd_x_overhang'], top)
      end
    end

    def tap_conts(y, net, skip: [])
      c = R['Cnt_a'] / 2
      n = (@width / T['taps']['pitch'] + 1e-9).round
      n.times do |k|
        x = (k + 0.5) * T['taps']['pitch']
        # a Cont keeps Cnt.c of ntap Activ on each side: none where a cut leaves less
        next if skip.any? { |a, b| x + c + R['Cnt_c'] > a + 1e-9 && x - c - R['Cnt_c'] < b - 1e-9 }
        box('Cont', x - c, y - c, x + c, y + c, tag: "cont:#{net}:tap")
      end
    end

    # ---- crossing the VDD line: only in GatPoly (tech/template.yaml rail_bands) ----
    # A generator registers each vertical GatPoly line that crosses the VDD line (its centre x
    # and length l) during placement, before the rails step draws the ntap: the ntap then
    # leaves Gat.d on each side of the poly (no MOS under the rail) and drops the Conts that
    # would lose Cnt.c of Activ. The poly itself is the generator's (a gate run on, a wire).
    def vdd_cross(x, l)
      (@vdd_crossings ||= []) << [x, l]
    end

    def vdd_crossings
      @vdd_crossings || []
    end

    # [x0, x1] spans cut from the ntap (poly +- Gat.d), merged
    def ntap_cuts(w)
      cuts = vdd_crossings.map { |x, l| [x - l / 2 - R['Gat_d'], x + l / 2 + R['Gat_d']] }.sort
      cuts.each_with_object([]) do |(a, b), out|
        if out.any? && a <= out.last[1] + 1e-9
          out.last[1] = [out.last[1], b].max
        else
          out << [a, b]
        end
      end.map { |a, b| [[a, 0].max, [b, w].min] }
    end

    # the ntap's Activ pieces between the cuts (each at least Act.a wide and Act.d in area)
    def ntap_pieces(w)
      x = 0.0
      out = []
      th = T['taps']['height']
      (ntap_cuts(w) + [[w, w]]).each do |a, b|
        if a - x > 1e-9
          raise "#{@name}: ntap piece #{x.round(3)}..#{a.round(3)} is narrower than Act.a" if a - x < R['Act_a'] - 1e-9
          raise "#{@name}: ntap piece #{x.round(3)}..#{a.round(3)} is below Act.d in area" if (a - x) * th < R['Act_d'] - 1e-9
          out << [x, a]
        end
        x = b
      end
      out
    end

    # pin: Metal1.pin over [x +- strip/2, y1..y2] and a Metal1.text label at its centre
    def pin(net, x, y1, y2, layer: 'Metal1')
      @pins << [net, x, y1, y2, layer]
    end

    def labels
      sw = D['strip_w'] / 2
      @pins.each do |net, x, y1, y2, layer|
        box("#{layer}.pin", x - sw, y1, x + sw, y2)
        text("#{layer}.text", net, x, (y1 + y2) / 2)
      end
      rw = T['rails']['width'] / 2
      T['rails']['VSS'].each do |y|
        box('Metal1.pin', 0, y - rw, @width, y + rw)
        text('Metal1.text', 'VSS', @width / 2, y)
      end
      T['rails']['VDD'].each do |y|
        box('Metal1.pin', 0, y - rw, @width, y + rw)
        text('Metal1.text', 'VDD', @width / 2, y)
      end
    end
  end

  # write one or more cells to a GDS
  def self.write(cells_by_name, out)
    ly = RBA::Layout.new
    ly.dbu = 0.001
    cells_by_name.each { |klass, name, args| klass.new(ly, name, *args).build }
    ly.write(out)
  end
end

module Romux
  # device sizes come from the family's schematic record (cells/<fam>/<fam>.yaml), never typed
  def self.devices(family, drive = nil)
    y = YAML.load_file(File.join(ROOT, 'cells', family, "#{family}.yaml"))
    par = drive ? y['drives'][drive] : {}
    out = {}
    y['devices'].each do |line|
      f = line.split(';').first.split
      v = ->(s) { par.key?(s) ? par[s] : s.to_f }
      out[f[0]] = { kind: f[1] == 'nmos' ? :n : :p, d: f[2], g: f[3], s: f[4], b: f[5],
                    w: v.call(f[6]).to_f, l: v.call(f[7]).to_f, ng: v.call(f[8]).to_i }
    end
    out
  end

  # the pin names of a family's record (cells/<family>/<family>.yaml)
  def self.pin_names(family)
    YAML.load_file(File.join(ROOT, 'cells', family, "#{family}.yaml"))['pins'].map { |p| p['name'] }
  end

  class Cell
    # pad column after an island: first grid line at least (pad Metal1 clear of the strips)
    def pad_col_after(x1)
      Romux.snap(x1 + pad_clear_x)
    end

    def pad_clear_x
      D['strip_w'] / 2 + R['M1_b'] - (R['Cnt_c'] - (D['strip_w'] - R['Cnt_a']) / 2)
    end

    # island left edge after a pad column: its first strip lands on the next grid line
    def island_after(gx)
      gx + SITE_W - R['Cnt_c'] - R['Cnt_a'] / 2
    end

    # an NMOS/PMOS island pair in one half sharing x; n and p: [gates, diffs]
    def pair(half, x0, wn, wp, n, p, name)
      [island(:n, half, x0, wn, n[0], n[1], name: "#{name}N"),
       island(:p, half, x0, wp, p[0], p[1], name: "#{name}P")]
    end

    # the two Metal2 tracks nearest, by index, in a half
    def track(half, i)
      T['metal2_tracks'][half == :upper ? 'upper' : 'lower'][half == :upper ? -1 - i : i]
    end
  end
end

module Romux
  # ---- STSCL cells: no VDD well and no ntap under VDD (only drain-tied load wells), the bias
  # tracks full width in both halves, each pair of copies joined by a Metal3 strap ----
  class Cell
    BIAS = T['bias_tracks'].keys.reject { |k| k == 'width' }

    # the tail island @nt's gates (MT2 on VBN2 at column @gt, MT1 on VBN1 at @gtr): VBN2's pad
    # column runs clear up to the upper VBN2 track copy (Via1 onto it); VBN1's pad goes down to
    # the Metal2 track y0, and each gets its Metal3 bias strap
    def tail_gates(y0)
      p2 = gate_pad(@nt, 0, @gt, 'VBN2', tag: 'tail:MT2')
      p1 = gate_pad(@nt, 1, @gtr, 'VBN1', tag: 'tail:MT1')
      yb2 = T['bias_tracks']['VBN2'].max
      m1v(@gt, p2[0], yb2); via(@gt, yb2)
      bias_strap('VBN2', @gt)
      m1v(@gtr, y0, p1[1]); via(@gtr, y0); m2pad(@gtr, y0, :down)
      bias_strap('VBN1', @gtr, [y0], land: false)
    end

    # rails, ptaps, boundary and the bias tracks, labelled for nets (default: the record's bias pins)
    def scl_rails(nets: Romux.pin_names(self.class::FAMILY) & BIAS)
      w = @width
      rw = T['rails']['width'] / 2
      T['rails']['VSS'].each { |y| box('Metal1', 0, y - rw, w, y + rw, tag: 'rail:VSS') }
      T['rails']['VDD'].each { |y| box('Metal1', 0, y - rw, w, y + rw, tag: 'rail:VDD') }
      taps(ntap: false)
      box('prBoundary', 0, 0, w, H)
      bias_tracks(nets: nets)
    end

    # each track in three pieces: the end sites tagged bias:<net>:left|right (so a test can cut one)
    # (nets: the tracks that carry a label and pin; the others pass through as metal alone, so a
    # cell whose record has no such pin (scl2c has no VBP) still continues the track)
    def bias_tracks(nets: BIAS)
      w = @width
      s = T['bias_tracks']['width'] / 2
      BIAS.each do |net|
        T['bias_tracks'][net].each do |y|
          box('Metal2', 0, y - s, SITE_W, y + s, tag: "bias:#{net}:left")
          box('Metal2', SITE_W, y - s, w - SITE_W, y + s)
          box('Metal2', w - SITE_W, y - s, w, y + s, tag: "bias:#{net}:right")
          next unless nets.include?(net)
          box('Metal2.pin', 0, y - s, w, y + s)
          text('Metal2.text', net, w / 2, y)
        end
      end
    end

    def via2(x, y, tag: nil)
      v = R['V2_a'] / 2
      box('Via2', x - v, y - v, x + v, y + v, tag: tag)
    end

    # Metal3 strap at x joining the copies of bias track net; a Via2 on each copy and at each
    # of taps (internal Metal2 track y's, with a horizontal Metal2 landing)
    def bias_strap(net, x, taps = [], land: true)
      ys = T['bias_tracks'][net] + taps
      e = R['V2_a'] / 2 + R['V2_c1']
      s = R['M3_a'] / 2
      box('Metal3', x - s, ys.min - e, x + s, ys.max + e, tag: "strap:#{net}")
      ys.each { |y| via2(x, y, tag: "strap:#{net}") }
      h = [e, R['M2_d'] / R['M2_a'] / 2].max      # M2.d
      # the taps carry no label: the strap alone makes them the net (both the kit LVS and
      # romux's deck trace Via2/Metal3), so a missing strap is a mismatch, not a hidden open
      taps.each do |y|
        next unless land
        box('Metal2', x - h, y - R['M2_a'] / 2, x + h, y + R['M2_a'] / 2)
      end
    end

    # tri-state output stack split over the halves (PMOS stack @sP in the lower half, NMOS
    # stack @sN in the upper, enable inverter @n2, enable column @g2): the enable inverter's
    # te to the NMOS stack's inner pad, and the output strip across the VDD rail on Metal2
    def route_split_stack(out, t, u)
      xte = sx(@n2, 'te')
      ye = gate_pad(@sN, 1, @g2, 'te')
      via(xte, t[3])
      m2v(xte, t[3], u[1], tag: 'm2:te:a')
      m2h(u[1], @g2, xte, tag: 'm2:te:b')
      via(@g2, u[1]); m1v(@g2, u[1], ye[1])
      xx = sx(@sP, out)
      raise "#{@name}: #{out} strips not aligned" unless (sx(@sN, out) - xx).abs < 1e-6
      yxn = yy(:upper, (@sN.y0 + @sN.y1) / 2)
      via(xx, t[3])
      m2v(xx, t[3], u[3], tag: "m2:#{out}")
      via(xx, u[3])
      m1v(xx, u[3], yxn)
      pin(out, xx, u[3], yxn)
    end

    # vertical Metal2 between two horizontal via landings / wires (no end extension)
    def m2v_between(x, y1, y2, tag: nil)
      s = R['M2_a'] / 2
      box('Metal2', x - s, y1, x + s, y2, tag: tag)
    end

    # drain-tied load in the lower half: its own NWell (x from wx, template load_width) holding
    # one PMOS [drain, gate, VDD] (or mirrored) and an ntap under the drain strip, tied to it by
    # Metal1. The tie (ntap Activ and Cont) is tagged tie:<name>. Returns the island.
    def drain_tied_load(wx, w, gates, drain, name, drain_left: true)
      nw = T['nwell']
      diffs = drain_left ? [drain, 'VDD'] : ['VDD', drain]
      isl = island(:p, :lower, wx + R['NW_c'], w, gates, diffs, name: name)
      box('NWell', wx, nw['y0'], wx + nw['load_width'], nw['load_top'], tag: "nwell:#{name}")
      xd = sx(isl, drain)
      th = T['taps']['height']
      ty0 = nw['y0'] + R['NW_e']
      tc = ty0 + th / 2
      # Act.d: the tap grows from under the drain strip toward the gate
      tw = Romux.snap(R['Act_d'] / th, R['grid'])
      tx0 = drain_left ? xd - th / 2 : xd + th / 2 - tw
      box('Activ', tx0, ty0, tx0 + tw, ty0 + th, tag: "tie:#{name}")
      c = R['Cnt_a'] / 2
      box('Cont', xd - c, tc - c, xd + c, tc + c, tag: "tie:#{name}")
      m1v(xd, tc - c - R['M1_c1'], (isl.y0 + isl.y1) / 2)
      box('pSD', isl.x0 - R['pSD_c'], ty0 + th + nw['ntap_psd_gap'], isl.x1 + R['pSD_c'], isl.y1 + R['pSD_i'])
      to_rail(isl, 'VDD')
      isl
    end
  end

  # ---- thin drain-tied load: one horizontal PMOS [drain | gate | VDD] (or mirrored) in its own
  # NWell, the ntap beside the drain (not under it), so the well is only the device's width +
  # 2 NW.c tall and two loads stack in one cell, NW.b1 apart vertically. Every size from rules.
  class Cell
    def thin_tap
      tw = R['Cnt_a'] + 2 * R['Cnt_c']
      [tw, [Romux.snap(R['Act_d'] / tw, R['grid']), tw].max]
    end

    def thin_gap
      R['pSD_c'] + T['nwell']['ntap_psd_gap']
    end

    # [well width, well height] of a thin load of width w, length l
    def thin_load_size(w, l)
      tw, th = thin_tap
      isl = Cell.island_w([['VBP', l]], ['d', 'VDD'])
      [R['NW_e'] + tw + thin_gap + isl + R['NW_c'], [w + 2 * R['NW_c'], th + 2 * R['NW_e']].max]
    end

    # x offset from the well's left edge to its first Metal1 (tap side or VDD strip side)
    def thin_m1_left(drain_left)
      drain_left ? R['NW_e'] + R['Cnt_c'] + R['Cnt_a'] / 2 - D['strip_w'] / 2 :
        R['NW_c'] + R['Cnt_c'] + R['Cnt_a'] / 2 - D['strip_w'] / 2
    end

    # draws the load in half (half-local well bottom wy, toward MID), returns
    # {isl:, drain_x:, vdd_x:, gate: [a, b], pad_y: cell y of the gate pad centre (MID side)}
    def thin_load(half, wx, wy, w, l, drain, name, drain_left: true)
      tw, th = thin_tap
      ww, wh = thin_load_size(w, l)
      ay0 = wy + (wh - w) / 2
      if drain_left
        tx = wx + R['NW_e']
        x0 = tx + tw + thin_gap
        diffs = [drain, 'VDD']
      else
        x0 = wx + R['NW_c']
        tx = wx + ww - R['NW_e'] - tw
        diffs = ['VDD', drain]
      end
      isl = island(:p, half, x0, w, [['VBP', l]], diffs, name: name, ybase: ay0 + w)
      box('NWell', wx, yy(half, wy), wx + ww, yy(half, wy + wh), tag: "nwell:#{name}")
      ac = ay0 + w / 2
      hbox('Activ', half, tx, ac - th / 2, tx + tw, ac + th / 2, tag: "tie:#{name}")
      c = R['Cnt_a'] / 2
      hbox('Cont', half, tx + tw / 2 - c, ac - c, tx + tw / 2 + c, ac + c, tag: "tie:#{name}")
      xd = sx(isl, drain)
      m = c + R['M1_c1']
      hbox('Metal1', half, [tx + tw / 2, xd].min - D['strip_w'] / 2, ac - m, [tx + tw / 2, xd].max + D['strip_w'] / 2, ac + m)
      hbox('pSD', half, isl.x0 - R['pSD_c'], ay0 - R['pSD_i'], isl.x1 + R['pSD_c'], ay0 + w + R['pSD_i'])
      to_rail(isl, 'VDD')
      _, a, b = isl.gates[0]
      pyc = ay0 + w + D['pad_clear'] + c
      { isl: isl, drain_x: xd, vdd_x: sx(isl, 'VDD'), gate: [a, b], pad_yc: pyc, pad_y: yy(half, pyc),
        x1: wx + ww }
    end
  end

  # ---- STSCL routing helpers (romux_sclmux2 and the cells laid like it) ----
  class Cell
    def mid(isl)
      yy(isl.half, (isl.y0 + isl.y1) / 2)
    end

    # the centre (cell y) of a strip's contacts
    def strip_mid(isl, net)
      s = isl.strips.find { |n, _| n == net }
      return mid(isl) unless s && s[2]
      yy(isl.half, (s[2][0] + s[2][1]) / 2)
    end

    def strip_via(isl, net, y, dir: :h)
      x = sx(isl, net)
      m1v(x, y, strip_mid(isl, net))
      via(x, y, dir: dir)
      x
    end

    # a grid column inside a long gate whose pad Metal1 clears both strips
    def gate_col(isl, gi)
      _, a, b = isl.gates[gi]
      off = pad_clear_x + R['Cnt_c'] - R['Cnt_f']
      x = Romux.snap(a + off)
      return x if x <= b - off + 1e-9
      # a short gate in a long diffusion (Cell#island sd_ext): the first grid column right of
      # the strip before it whose pad Metal1 clears that strip and the one after it
      clear = D['strip_w'] + R['M1_b']
      lft = isl.strips.map { |st| st[1] }.select { |v| v < a }.max
      rgt = isl.strips.map { |st| st[1] }.select { |v| v > b }.min
      x = Romux.snap((lft || a) + clear)
      raise "#{@name}: gate #{gi} of #{isl.strips.inspect} has no grid pad column" if rgt && x > rgt - clear + 1e-9
      x
    end

    # Via2 + Metal3 down from (x, ya) to (x, yb): a net joining the halves
    def m3v(x, ya, yb, tag: nil)
      e = R['V2_a'] / 2 + R['V2_c1']
      s = R['M3_a'] / 2
      box('Metal3', x - s, [ya, yb].min - e, x + s, [ya, yb].max + e, tag: tag)
      via2(x, ya, tag: tag); via2(x, yb, tag: tag)
    end

    # a Metal2 landing of min area (M2.d) along dir, for a Via1/Via2 that joins no wire
    # (:down: vertical, from the via toward the VDD line only, clear of the bias tracks)
    def m2pad(x, y, dir)
      h = [R['V2_a'] / 2 + R['V2_c1'], R['M2_d'] / R['M2_a'] / 2].max
      s = R['M2_a'] / 2
      e = R['V2_a'] / 2 + R['V2_c1']
      case dir
      when :v then box('Metal2', x - s, y - h, x + s, y + h)
      when :h then box('Metal2', x - h, y - s, x + h, y + s)
      when :left then box('Metal2', x + e - 2 * h, y - s, x + e, y + s)
      when :up     # wide, as :down, reaching from the via away from the VDD line
        hw = R['V1_a'] / 2 + R['M2_c1']
        bot = y - R['V1_a'] / 2 - R['M2_c']
        box('Metal2', x - hw, bot, x + hw, bot + Romux.snap(R['M2_d'] / (2 * hw), R['grid']))
      when :down   # wide (end enclosure at the sides), so its top keeps only M2.c over the via
        hw = R['V1_a'] / 2 + R['M2_c1']
        top = y + R['V1_a'] / 2 + R['M2_c']
        box('Metal2', x - hw, top - Romux.snap(R['M2_d'] / (2 * hw), R['grid']), x + hw, top)
      end
    end

    # a square Metal2 landing of M2.d area for a stacked Via1/Via2 at (x, y), reaching from the
    # via toward the VDD line (away from the bias tracks)
    def m2sq(x, y, half)
      a = Romux.snap(Math.sqrt(R['M2_d']), R['grid'])
      e = R['V1_a'] / 2 + R['M2_c']
      yo = half == :upper ? y + e - a : y - e
      box('Metal2', x - a / 2, yo, x + a / 2, yo + a)
    end

    # a Metal3 column inside every gate span (pad poly inside) at M3 pitch from the used ones
    def m3_slot(spans, used)
      g = R['grid']
      p = R['M3_a'] + R['M3_b']
      off = pad_clear_x + R['Cnt_c'] - R['Cnt_f']     # pad Metal1 clear of both strips
      lo = spans.map { |a, _| a }.max + off
      hi = spans.map { |_, b| b }.min - off
      x = Romux.snap(lo, g)
      while x <= hi + 1e-9
        return x if used.all? { |u| (u - x).abs >= p - 1e-9 }
        x += g
      end
      raise "#{@name}: no Metal3 column for a strap within #{spans.inspect}"
    end

  end

  # A cell drawn from its family's schematic: FAMILY names cells/<family>/<family>.yaml and
  # the sizes of the given drive are read from it (single_finger! guards the generators that
  # draw every device in one finger).
  class DeviceCell < Cell
    def initialize(layout, name, drive = nil)
      super(layout, name)
      @dv = drive ? Romux.devices(self.class::FAMILY, drive) : Romux.devices(self.class::FAMILY)
    end

    def single_finger!(device, what)
      raise "#{@name}: only a single-finger #{what} is drawn" unless @dv[device][:ng] == 1
    end
  end

end
