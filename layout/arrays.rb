# DRC library top: every cell alone, every pair (unordered) abutted on both sides with the second cell in
# R0, MX and MY, and a filled double row (R0 row under an MX row).
#   klayout -zz -r layout/arrays.rb -rd lib=build/gds/romux.gds -rd out=build/gds/romux_drc.gds
#     [-rd pairs_with=a,b]
# pairs_with: only the pairs in which one of these cells takes part (romux's deck array: its
# rules concern the drain-tied load wells and bias tracks of the STSCL cells alone)
require_relative 'lib/romux_layout'

ly = RBA::Layout.new
ly.read($lib)
cells = ly.top_cells.map(&:name).sort
top = ly.create_cell('romux_drc_top')
h = Romux::H
gap = 3 * h          # groups far apart: no interaction between groups
dbu = ly.dbu
w = {}
cells.each do |n|
  pb = ly.cell(n).bbox_per_layer(ly.layer(*Romux::T['layers']['prBoundary']))
  w[n] = pb.width * dbu
end
groups = []
group = lambda do |names, x0, y0, x1, y1|
  groups << { 'cells' => names.uniq, 'box' => [x0, y0, x1, y1] }
end
place = lambda do |name, x, y, orient|
  c = ly.cell(name)
  # orientation about the cell's own outline, then moved to (x, y)
  t = case orient
      when :r0 then RBA::DCplxTrans.new(1, 0, false, x, y)
      when :mx then RBA::DCplxTrans.new(1, 0, true, x, y + h)
      when :my then RBA::DCplxTrans.new(1, 180, true, x + w[name], y)
      end
  top.insert(RBA::DCellInstArray.new(c.cell_index, t))
end
y = 0.0
x = 0.0
cells.each { |n| place.call(n, x, y, :r0); group.call([n], x, y, x + w[n], y + h); x += w[n] + gap }
y += gap
with = defined?($pairs_with) && $pairs_with ? $pairs_with.split(',') : nil
# each unordered pair once: [b a] in R0/MX/MY is [a b] mirrored as a whole (MY swaps the order,
# MX flips both), which no rule tells apart, so (b, a) would repeat (a, b)
cells.each_with_index do |a, i|
  x = 0.0
  cells[i..].each do |b|
    next if with && !(with.include?(a) || with.include?(b))
    %i[r0 mx my].each do |o|
      place.call(a, x, y, :r0); place.call(b, x + w[a], y, o)          # b right of a
      group.call([a, b], x, y, x + w[a] + w[b], y + h)
      x += w[a] + w[b] + gap
      place.call(b, x, y, o); place.call(a, x + w[b], y, :r0)          # b left of a
      group.call([a, b], x, y, x + w[a] + w[b], y + h)
      x += w[a] + w[b] + gap
    end
  end
  y += gap
end
# filled double row: all cells with fillers between, second row flipped on top
[[:r0, 0.0], [:mx, h]].each do |o, dy|
  x = 0.0
  (cells + cells.reverse).each { |n| place.call(n, x, y + dy, o); x += w[n] }
  group.call(cells, 0.0, y + dy, x, y + dy + h)
end
# the STSCL row (romux/scl_row.py ROW) abutted in R0, in MX and with a filler after the first
# cell, so the one library DRC run also judges it (group 'romux_scl_row')
if defined?($row) && $row && !$row.empty?
  names = $row.split(',')
  y += 2 * h + gap
  [[names, :r0], [names, :mx], [[names[0], $rowfill] + names[1..], :r0]].each do |list, o|
    x = 0.0
    list.each do |n|
      raise "arrays: no cell #{n} for the STSCL row" unless w[n]
      place.call(n, x, y, o); x += w[n]
    end
    groups << { 'cells' => ['romux_scl_row'], 'box' => [0.0, y, x, y + h] }
    y += gap
  end
end
ly.write($out)
require 'json'
File.write($out.sub(/\.gds$/, '.json'), JSON.pretty_generate(groups))
