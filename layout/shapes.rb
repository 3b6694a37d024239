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
  %w[prBoundary Metal1 Metal1.pin Metal2 Metal2.pin Metal3].each do |n|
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
  # obstructions: each metal less its pin shapes
  %w[Metal1 Metal2].each do |n|
    li, lp = ly.find_layer(*L[n]), ly.find_layer(*L["#{n}.pin"])
    reg = li ? RBA::Region.new(c.begin_shapes_rec(li)) : RBA::Region.new
    reg -= RBA::Region.new(c.begin_shapes_rec(lp)) if lp
    boxes = reg.merged.decompose_trapezoids_to_region(RBA::Polygon::TD_htrapezoids)
    d['layers']["#{n}.obs"] = boxes.each.map { |p| rect.(p.bbox) }.sort
  end
  res[c.name] = d
end
File.write($out, JSON.pretty_generate(res))
