# Shapes of every top cell for the LEF abstract (romux/lef.py) and its check: per cell the
# prBoundary box, the merged shapes of each routing layer cut into rectangles, the pin shapes,
# the pin labels, and each metal less its pin shapes (LayerName.obs), in um.
#   klayout -zz -r layout/shapes.rb -rd lib=build/gds/romux.gds -rd out=<json>
require 'json'
require_relative 'lib/romux_layout'

ly = RBA::Layout.new
ly.read($lib)
L = Romux::T['layers']
um = ly.dbu
res = {}
rect = ->(b) { [b.left * um, b.bottom * um, b.right * um, b.top * um].map { |v| v.round(4) } }
ly.top_cells.each do |c|
  d = { 'layers' => {}, 'labels' => {} }
  %w[prBoundary Metal1 Metal1.pin Metal2 Metal2.pin Metal3 Via1 Via2].each do |n|
    li = ly.find_layer(*L[n])
    reg = li ? RBA::Region.new(c.begin_shapes_rec(li)) : RBA::Region.new
    if n.end_with?('.pin') || n == 'prBoundary'
      d['layers'][n] = reg.each.map { |p| rect.(p.bbox) }.sort     # drawn boxes, one per pin
    else
      boxes = reg.merged.decompose_trapezoids_to_region(RBA::Polygon::TD_htrapezoids)
      d['layers'][n] = boxes.each.map do |p|
        raise "#{c.name}: #{n} is not Manhattan at #{p}" unless p.is_box?
        rect.(p.bbox)
      end.sort
    end
  end
  %w[Metal1.text Metal2.text].each do |n|
    li = ly.find_layer(*L[n])
    d['labels'][n] = []
    next unless li
    it = c.begin_shapes_rec(li)
    until it.at_end?
      s = it.shape
      if s.is_text?
        p = it.trans * s.text.trans.disp
        d['labels'][n] << [s.text_string, (p.x * um).round(4), (p.y * um).round(4)]
      end
      it.next
    end
    d['labels'][n].sort!
  end
  # Metal2 a Metal1 pin reaches through a Via1 (the pin's own net): a port of that pin, not an
  # obstruction, so a router may land on it (d['pin_metal2'][label] = rects)
  d['pin_metal2'] = {}
  m2own = RBA::Region.new
  l1, l1p, lv, l2 = %w[Metal1 Metal1.pin Via1 Metal2].map { |n| ly.find_layer(*L[n]) }
  if l1 && l1p && lv && l2
    m1 = RBA::Region.new(c.begin_shapes_rec(l1)).merged
    v1 = RBA::Region.new(c.begin_shapes_rec(lv))
    m2 = RBA::Region.new(c.begin_shapes_rec(l2)).merged
    pinr = RBA::Region.new(c.begin_shapes_rec(l1p))
    d['labels']['Metal1.text'].each do |name, x, y|
      next if %w[VDD VSS].include?(name)
      pt = RBA::Region.new(RBA::Box.new((x / um).round - 1, (y / um).round - 1, (x / um).round + 1, (y / um).round + 1))
      own = m2.interacting(v1.interacting(m1.interacting(pinr.interacting(pt))))
      next if own.is_empty?
      m2own += own
      boxes = own.decompose_trapezoids_to_region(RBA::Polygon::TD_htrapezoids)
      (d['pin_metal2'][name] ||= []).concat(boxes.each.map { |p| rect.(p.bbox) }.sort)
    end
  end
  # obstructions: each metal less its pin shapes (and less the pins' own Metal2)
  %w[Metal1 Metal2].each do |n|
    li, lp = ly.find_layer(*L[n]), ly.find_layer(*L["#{n}.pin"])
    reg = li ? RBA::Region.new(c.begin_shapes_rec(li)) : RBA::Region.new
    reg -= RBA::Region.new(c.begin_shapes_rec(lp)) if lp
    reg -= m2own if n == 'Metal2'
    boxes = reg.merged.decompose_trapezoids_to_region(RBA::Polygon::TD_htrapezoids)
    d['layers']["#{n}.obs"] = boxes.each.map { |p| rect.(p.bbox) }.sort
  end
  res[c.name] = d
end
File.write($out, JSON.pretty_generate(res))
