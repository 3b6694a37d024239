# Merge a routed block: klayout -zz -r layout/merge.rb -rd def=... -rd top=... -rd lefs=a,b,c
#   -rd gds=a.gds,b.gds -rd map=<kit/platform layer map> -rd out=...
# The DEF is read with its LEFs (the DEF sits alone in its folder: KLayout also reads every LEF
# beside it); every cell abstract is then emptied and filled from the cell GDS files. A cell
# left empty (no GDS) or an orphan is an error that names it.
ly = RBA::Layout.new
opt = RBA::LoadLayoutOptions.new
cfg = opt.lefdef_config
cfg.map_file = $map
cfg.lef_files = $lefs.split(',')
cfg.read_lef_with_def = false
ly.read($def, opt)
top = ly.cell($top) or raise "merge: no cell #{$top} in #{$def}"
ly.each_cell { |c| c.clear unless c.cell_index == top.cell_index || c.name.start_with?('VIA_') }
$gds.split(',').each { |g| ly.read(g) }
out = RBA::Layout.new
out.dbu = ly.dbu
t = out.create_cell($top)
t.copy_tree(top)
bad = []
out.each_cell do |c|
  next if c.name == $top
  bad << "cell #{c.name} has no GDS" if c.is_empty?
  bad << "orphan cell #{c.name}" if c.parent_cells.zero?
end
raise "merge: #{bad.join('; ')}" unless bad.empty?

# Min-area patches (Mn.d) on the router's via stacks: a via under another leaves an island of
# the two enclosures only. Each island below the area is stretched along its layer's routing
# direction (else across it), both ends or one end, to the first length that meets the area while keeping the
# space to every other shape of the layer; one that cannot be patched stops the merge, named.
require 'yaml'
tpl = YAML.load_file(File.join(__dir__, '..', 'tech', 'template.yaml'))
rules = tpl['rules']
rp = tpl['route_patch']
dbu = out.dbu
min_area = (rules[rp['area']] / dbu / dbu).round
space = (rules[rp['space']] / dbu).round
grid = (rules['grid'] / dbu).round
snap = ->(v) { (v.to_f / grid).ceil * grid }
dn = ->(v) { (v.to_f / grid).floor * grid }
rp['layers'].each do |name, dir|
  li = out.layer(*tpl['layers'][name])
  all = RBA::Region.new(t.begin_shapes_rec(li)).merged
  patched = 0
  # each patch joins `all` as it is drawn: the next island keeps the space to it too
  all.with_area(0, min_area - 1, false).each.to_a.each do |poly|
    b = poly.bbox
    others = all - RBA::Region.new(poly)
    ok = nil
    # the routing direction first, then across it (an island hemmed in along its track)
    [dir, dir == 'v' ? 'h' : 'v'].each do |d|
      len = d == 'v' ? b.height : b.width
      need = snap.call(min_area.to_f / (d == 'v' ? b.width : b.height) - len)
      [[snap.call(need / 2.0), snap.call(need / 2.0)], [need, 0], [0, need]].each do |lo, hi|
        c = d == 'v' ? RBA::Box.new(b.left, b.bottom - lo, b.right, b.top + hi)
                     : RBA::Box.new(b.left - lo, b.bottom, b.right + hi, b.top)
        cr = RBA::Region.new(c)
        next unless (others & cr).is_empty? && cr.separation_check(others, space).is_empty?
        ok = c
        break
      end
      break if ok
    end
    if ok
      t.shapes(li).insert(ok)
      all = (all + RBA::Region.new(ok)).merged
      patched += 1
      next
    end
    # hemmed in: a shape already closer than the space (the router lands a via stack beside a
    # cell pin's own Metal2 of the same net) is joined to the island across the gap, and the two
    # together must meet the area; a join across nets is an LVS short, so the kit LVS judges it
    win = RBA::Region.new(b).sized(space - 1)
    near = others.interacting(win)
    joins = (near & win).each.map(&:bbox).map do |n|
      ylo, yhi = [b.bottom, n.bottom].max, [b.top, n.top].min
      xlo, xhi = [b.left, n.left].max, [b.right, n.right].min
      if yhi > ylo
        n.left >= b.right ? RBA::Box.new(b.right, ylo, n.left, yhi) : RBA::Box.new(n.right, ylo, b.left, yhi)
      elsif xhi > xlo
        n.bottom >= b.top ? RBA::Box.new(xlo, b.top, xhi, n.bottom) : RBA::Box.new(xlo, n.top, xhi, b.bottom)
      end
    end.compact
    joined = (RBA::Region.new(poly) + RBA::Region.new(joins.map { |j| RBA::Polygon.new(j) }) + near).merged
    big = joined.each.find { |q| q.inside?(b.center) || q.bbox.contains?(b.center) }
    raise "merge: #{name} island at #{b} cannot meet #{rp['area']} with #{rp['space']}" \
      if joins.empty? || big.nil? || big.area < min_area
    joins.each { |j| t.shapes(li).insert(j) }
    all = (all + RBA::Region.new(joins.map { |j| RBA::Polygon.new(j) })).merged
    patched += 1
  end
  puts "merge: #{name}: #{patched} min-area patches"
end

# Necks (Mn.a): a router wire that ends on a cell's pin shape offset from it overlaps it by a
# corner only. The two edges of each width violation lie on one merged polygon (one net): the
# box spanning them, grown to the width, fills the neck; it must keep the space to every other
# polygon, else the merge stops, named.
width = (rules[rp['width']] / dbu).round
# a fill box c on layer li: it must touch one merged polygon of `all` (its own net) and keep the
# space to every other, else the merge stops, named (what, where)
fill = lambda do |li, all, c, what, where|
  cr = RBA::Region.new(c)
  own = all.interacting(cr)
  others = all - own
  raise "merge: #{what} at #{where} cannot be filled (#{own.count} polygons at it)" \
    unless own.count == 1 && (others & cr).is_empty? && cr.separation_check(others, space).is_empty?
  t.shapes(li).insert(c)
  (all + cr).merged
end
rp['layers'].each_key do |name|
  li = out.layer(*tpl['layers'][name])
  all = RBA::Region.new(t.begin_shapes_rec(li)).merged
  patched = 0
  all.width_check(width, false, RBA::Metrics::Euclidian).each do |ep|
    b = ep.bbox
    gx, gy = [width - b.width, 0].max, [width - b.height, 0].max
    # outward onto the grid: a width check's edge pair may end off it
    c = RBA::Box.new(dn.call(b.left - gx / 2.0), dn.call(b.bottom - gy / 2.0),
                     snap.call(b.right + gx / 2.0), snap.call(b.top + gy / 2.0))
    fill.call(li, all, c, "#{name} neck", b)
    patched += 1
  end
  puts "merge: #{name}: #{patched} neck patches"
end
# Notches (Mn.b inside one polygon): a router wire that ends beside a cell's Metal2 of its own
# net, offset from it, leaves a slot narrower than the space between the two. Each slot is
# filled between its two edges, over the stretch where they face each other; the fill must keep
# the space to every other polygon, else the merge stops, named.
rp['layers'].each_key do |name|
  li = out.layer(*tpl['layers'][name])
  all = RBA::Region.new(t.begin_shapes_rec(li)).merged
  patched = 0
  all.notch_check(space, false, RBA::Metrics::Projection).each do |ep|
    a, b = ep.first, ep.second
    c = if a.dx.zero? && b.dx.zero?        # vertical edges: the slot runs in y
          ylo = [[a.y1, a.y2].min, [b.y1, b.y2].min].max
          yhi = [[a.y1, a.y2].max, [b.y1, b.y2].max].min
          RBA::Box.new([a.x1, b.x1].min, ylo, [a.x1, b.x1].max, yhi) if yhi > ylo
        elsif a.dy.zero? && b.dy.zero?
          xlo = [[a.x1, a.x2].min, [b.x1, b.x2].min].max
          xhi = [[a.x1, a.x2].max, [b.x1, b.x2].max].min
          RBA::Box.new(xlo, [a.y1, b.y1].min, xhi, [a.y1, b.y1].max) if xhi > xlo
        end
    raise "merge: #{name} notch at #{ep.bbox} is not between two parallel edges" unless c
    all = fill.call(li, all, c, "#{name} notch", c)
    patched += 1
  end
  puts "merge: #{name}: #{patched} notch fills"
end
out.write($out)
