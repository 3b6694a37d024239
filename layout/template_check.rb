# Every laid cell against the double-height template (tech/template.yaml), and its pins' router
# access.
#   klayout -zz -r layout/template_check.rb -rd lib=build/gds/romux.gds -rd out=<json>
#     [-rd bias=cell,cell]  (cells whose schematic has bias pins: they may draw the bias tracks)
# Writes {cell: {check: [message, ...], ..., "pins": {net: {...}}}}; an empty list is a pass.
#   boundary   one prBoundary box at the origin, whole sites wide, one double height high
#   rails      Metal1 covers each rail line at the rail width over the full cell width, and no
#              further: not wider (the rail's edges are free somewhere along the cell) and not
#              past the cell's side edges
#   edges      every drawn layer within edge_band of the left and right edges (band past the
#              edges included) is mirror-symmetric about the VDD line
#   bias_band  a cell without bias pins draws no Metal2 where the bias tracks (plus M2.b) run
#   bands      no shape of a rail_bands layer within the band's half-height of any rail line
#              (VSS and VDD), over the full width, and no shape of a `never` layer anywhere
#   ties       each VSS rail's ptap (Activ and pSD) over the full width at the tap height; in a
#              cell with the CMOS VDD well, the VDD rail's ntap Activ over the full width except
#              where GatPoly crosses the VDD line (the cut at most Gat.d past the poly)
#   pins       per signal pin (Metal1 label other than a rail net): its pin box's centre x, on
#              the x grid or not, and the Metal2 tracks where a Via1 fits: the Via1's Metal1
#              landing inside the pin box and on Metal1, the Metal2 landing at M2.b from any of
#              the cell's own Metal2
require 'json'
require_relative 'lib/romux_layout'

T = Romux::T
R = T['rules']
L = T['layers']
TC = T['template_check']
H = Romux::H
MID = Romux::MID
SITE = Romux::SITE_W
RAIL_NETS = (T['rails'].keys - ['width'])
BIAS = T['bias_tracks'].keys - ['width']
bias_cells = defined?($bias) && $bias ? $bias.split(',') : []

ly = RBA::Layout.new
ly.read($lib)
dbu = ly.dbu
D = ->(v) { (v / dbu).round }
G = D.call(R['grid'])

def region(ly, cell, name)
  li = ly.find_layer(*L.fetch(name))
  li ? RBA::Region.new(cell.begin_shapes_rec(li)).merged : RBA::Region.new
end

def um(v, dbu)
  (v * dbu).round(3)
end

# bias band: below the lower tracks' top edge + M2.b, above the upper tracks' bottom edge - M2.b
bw = T['bias_tracks']['width'] / 2.0
band_lo = BIAS.map { |n| T['bias_tracks'][n].select { |y| y < MID }.max }.max + bw + R['M2_b']
band_hi = BIAS.map { |n| T['bias_tracks'][n].select { |y| y > MID }.min }.min - bw - R['M2_b']
edge_band = TC['edge_rules'].map { |k| R.fetch(k) }.max
RB = T['rail_bands']
BAND_HH = Romux.rail_band_half
RAIL_LINES = Romux::RAIL_LINES
TAP_HH = T['taps']['height'] / 2.0
# via landings (Via1 centred on the pin's x and a Metal2 track)
v = R['V1_a'] / 2.0
m1_land = [v + R['V1_c'], v + R['V1_c1']]             # half width (x), half height (y)
m2_land = [v + R['M2_c1'], R['M2_a'] / 2.0]            # Metal2 along the track
# a pin's access counts only the tracks whose Metal2 landing keeps out of the rail bands (a
# stack may sit over the others)
tracks = (T['metal2_tracks']['lower'] + T['metal2_tracks']['upper']).select do |ty|
  RAIL_LINES.all? { |_, y| (ty - y).abs - R['M2_a'] / 2.0 >= Romux.rail_band_half - 1e-9 }
end
draw_layers = L.keys.reject { |n| n.end_with?('.text') }

res = {}
ly.top_cells.sort_by(&:name).each do |c|
  r = { 'boundary' => [], 'rails' => [], 'edges' => [], 'bias_band' => [], 'bands' => [], 'ties' => [], 'pins' => {} }
  res[c.name] = r
  prb = region(ly, c, 'prBoundary')
  if prb.count != 1 || !prb.is_box?
    r['boundary'] << "prBoundary is #{prb.count} shapes, not one box"
    next
  end
  b = prb.bbox
  w = b.width
  r['boundary'] << "prBoundary corner at (#{um(b.left, dbu)}, #{um(b.bottom, dbu)}), not (0, 0)" unless b.left.zero? && b.bottom.zero?
  r['boundary'] << "width #{um(w, dbu)} is not a whole number of #{SITE} um sites" unless (w % D.call(SITE)).zero? && w.positive?
  r['boundary'] << "height #{um(b.height, dbu)} is not #{H}" unless b.height == D.call(H)
  next unless r['boundary'].empty?

  # rails
  m1 = region(ly, c, 'Metal1')
  rw = D.call(T['rails']['width'] / 2.0)
  RAIL_NETS.each do |net|
    T['rails'][net].each do |y|
      yc = D.call(y)
      rail = RBA::Box.new(0, yc - rw, w, yc + rw)
      gaps = RBA::Region.new(rail) - m1
      unless gaps.is_empty?
        g = gaps.bbox
        r['rails'] << "#{net} rail at y=#{y}: Metal1 missing over (#{um(g.left, dbu)}, #{um(g.bottom, dbu)})-(#{um(g.right, dbu)}, #{um(g.top, dbu)})"
      end
      [[yc + rw, yc + rw + G, 'above'], [yc - rw - G, yc - rw, 'below']].each do |y0, y1, side|
        strip = RBA::Region.new(RBA::Box.new(0, y0, w, y1))
        r['rails'] << "#{net} rail at y=#{y}: Metal1 full width #{side} the rail edge (rail wider than #{T['rails']['width']})" if (strip - m1).is_empty?
      end
      [[-G, 0, 'left'], [w, w + G, 'right']].each do |x0, x1, side|
        unless (m1 & RBA::Region.new(RBA::Box.new(x0, yc - rw, x1, yc + rw))).is_empty?
          r['rails'] << "#{net} rail at y=#{y}: Metal1 past the #{side} edge"
        end
      end
    end
  end

  # edges: mirror symmetry about the VDD line within edge_band of each side edge
  mir = RBA::Trans.new(RBA::Trans::M0, 0, D.call(H))
  bb = c.bbox
  eb = D.call(edge_band)
  far = [bb.height, bb.width].max
  y0 = D.call(MID) - far
  y1 = D.call(MID) + far
  [['left', RBA::Box.new(bb.left - 1, y0, eb, y1)], ['right', RBA::Box.new(w - eb, y0, bb.right + 1, y1)]].each do |side, box|
    draw_layers.each do |n|
      reg = region(ly, c, n) & RBA::Region.new(box)
      diff = reg ^ reg.transformed(mir)
      next if diff.is_empty?
      db = diff.bbox
      r['edges'] << "#{n} within #{edge_band} um of the #{side} edge is not mirror-symmetric about y=#{MID}: " \
                    "(#{um(db.left, dbu)}, #{um(db.bottom, dbu)})-(#{um(db.right, dbu)}, #{um(db.top, dbu)})"
    end
  end

  # bias band
  m2 = region(ly, c, 'Metal2')
  unless bias_cells.include?(c.name)
    bands = RBA::Region.new(RBA::Box.new(bb.left - 1, bb.bottom - 1, bb.right + 1, D.call(band_lo)))
    bands.insert(RBA::Box.new(bb.left - 1, D.call(band_hi), bb.right + 1, bb.top + 1))
    hit = m2 & bands
    unless hit.is_empty?
      db = hit.bbox
      r['bias_band'] << "Metal2 in the bias-track band (y < #{band_lo.round(3)} or y > #{band_hi.round(3)}): " \
                        "(#{um(db.left, dbu)}, #{um(db.bottom, dbu)})-(#{um(db.right, dbu)}, #{um(db.top, dbu)})"
    end
  end

  # rail bands: the platform's via stack may sit anywhere along every rail
  hh = D.call(BAND_HH)
  RB['layers'].each do |n|
    reg = region(ly, c, n)
    next if reg.is_empty?
    RAIL_LINES.each do |net, y|
      yc = D.call(y)
      hit = reg & RBA::Region.new(RBA::Box.new(bb.left - 1, yc - hh, bb.right + 1, yc + hh))
      next if hit.is_empty?
      db = hit.bbox
      r['bands'] << "#{n} in the #{net} rail band (y=#{y} +- #{BAND_HH.round(3)}): " \
                    "(#{um(db.left, dbu)}, #{um(db.bottom, dbu)})-(#{um(db.right, dbu)}, #{um(db.top, dbu)})"
    end
  end
  RB['never'].each do |n|
    reg = region(ly, c, n)
    r['bands'] << "#{n} drawn (#{reg.count} shapes): no cell draws #{n}" unless reg.is_empty?
  end

  # ties under the rails
  act = region(ly, c, 'Activ')
  psd = region(ly, c, 'pSD')
  nw = region(ly, c, 'NWell')
  poly = region(ly, c, 'GatPoly')
  th = D.call(TAP_HH)
  RAIL_LINES.each do |net, y|
    yc = D.call(y)
    tap = RBA::Region.new(RBA::Box.new(0, [yc - th, 0].max, w, [yc + th, D.call(H)].min))
    if net == 'VSS'
      [['Activ', act], ['pSD', psd]].each do |ln, reg|
        gap = tap - reg
        next if gap.is_empty?
        g = gap.bbox
        r['ties'] << "VSS rail at y=#{y}: ptap #{ln} cut at (#{um(g.left, dbu)}, #{um(g.bottom, dbu)})-(#{um(g.right, dbu)}, #{um(g.top, dbu)})"
      end
    elsif (tap - nw).is_empty?
      # a CMOS cell (its VDD well under the whole rail): the ntap runs on except at poly crossings
      cross = poly.interacting(RBA::Region.new(RBA::Box.new(0, yc - th, w, yc - th + 1)))
                  .interacting(RBA::Region.new(RBA::Box.new(0, yc + th - 1, w, yc + th)))
      allowed = cross.sized(D.call(R['Gat_d']), 0)
      gap = (tap - act) - allowed
      unless gap.is_empty?
        g = gap.bbox
        r['ties'] << "VDD rail at y=#{y}: ntap Activ cut where no GatPoly crosses, at (#{um(g.left, dbu)}, #{um(g.bottom, dbu)})-(#{um(g.right, dbu)}, #{um(g.top, dbu)})"
      end
    end
  end

  # pins
  pin = region(ly, c, 'Metal1.pin')
  via1 = region(ly, c, 'Via1')
  lt = ly.find_layer(*L['Metal1.text'])
  next unless lt

  it = c.begin_shapes_rec(lt)
  until it.at_end?
    s = it.shape
    if s.is_text? && !RAIL_NETS.include?(s.text_string)
      net = s.text_string
      pt = it.trans * s.text_pos
      pb = nil
      pin.each { |p| pb ||= p if p.bbox.contains?(pt) }
      if pb.nil?
        r['pins'][net] = { 'error' => "label #{net} at (#{um(pt.x, dbu)}, #{um(pt.y, dbu)}) sits on no Metal1.pin shape" }
      else
        pbx = pb.bbox
        cx = (pbx.left + pbx.right) / 2
        # Metal2 the pin's own Metal1 reaches by a Via1 is its own net: no obstacle to a landing
        own1 = m1.interacting(RBA::Region.new(pb))
        own2 = m2.interacting(via1.interacting(own1))
        other = m2 - own2
        access = tracks.select do |ty|
          t = D.call(ty)
          l1 = RBA::Box.new(cx - D.call(m1_land[0]), t - D.call(m1_land[1]), cx + D.call(m1_land[0]), t + D.call(m1_land[1]))
          inside = (RBA::Region.new(l1) - RBA::Region.new(pb)).is_empty? && (RBA::Region.new(l1) - m1).is_empty?
          l2 = RBA::Box.new(cx - D.call(m2_land[0]), t - D.call(m2_land[1]), cx + D.call(m2_land[0]), t + D.call(m2_land[1]))
          room = (other & RBA::Region.new(l2.enlarged(D.call(R['M2_b']), D.call(R['M2_b'])))).is_empty?
          inside && room
        end
        r['pins'][net] = { 'x' => um(cx, dbu), 'y' => [um(pbx.bottom, dbu), um(pbx.top, dbu)],
                           'on_grid' => (cx % D.call(T['pins']['x_grid'])).zero?, 'access' => access }
      end
    end
    it.next
  end
end
File.write($out, JSON.pretty_generate(res))
