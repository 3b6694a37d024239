# Positional LVS wrapper: one top cell holding one instance of each named cell, side by side
# with a gap (tech/template.yaml lvs_ports: no shape of one touches another), and on each instance's pin shapes one top-level
# label per port, whose text the driver chooses (romux/layout.py lvs_ports: I<k>_P<j> for the
# j-th port of the k-th cell in the Verilog module's order). A top-level label names the net of
# the shape it sits on, so the kit LVS compares the instance's pins under these names against a
# reference whose X line connects them by position.
#   klayout -zz -r layout/lvs_ports.rb -rd lib=build/gds/romux.gds -rd gds=<wrapper gds>
#     -rd top=<name> -rd spec=<json: [{"cell": name, "pins": [pin, ..], "labels": [text, ..]
#     [, "stack": x]}]> -rd out=<json> [-rd placed=<json>]
# An entry with "stack" gets the platform's follow-pin via stack (Romux.draw_stack) on each of
# its rail lines, centred x um from the cell's left edge (the stack probe, romux/probe.py).
# placed (if given) gets [[cell, left, right], ..] of the placed instances in um.
# A pin is found by the cell's own label of that name on Metal1.text or Metal2.text (the text
# layers, 8/25 and 10/25, the kit deck attaches to those metals); the top-level label goes on
# the same text layer at the same point, which must lie on a pin shape (Metal1.pin / Metal2.pin)
# of that metal. Where a pin has several labels (the two VSS rails, a bias track's copies) the
# first by (layer, y, x) is taken. A cell that lacks a label for a pin, or whose label lies on no
# pin shape, is left out of the wrapper: out gets {cell: reason}, the driver fails that cell.
require 'json'
require_relative 'lib/romux_layout'

spec = JSON.parse(File.read($spec))
raise "lvs_ports: empty spec #{$spec}" if spec.empty?
src = RBA::Layout.new
src.read($lib)
L = Romux::T['layers']
gap = (Romux::T['lvs_ports']['gap'] / src.dbu).round     # tech/template.yaml lvs_ports
metals = %w[Metal1 Metal2].map do |m|
  [m, src.layer(*L["#{m}.text"]), src.layer(*L["#{m}.pin"])]
end
raise "lvs_ports: a cell named #{$top} is in #{$lib} already" if src.cell($top)

top = src.create_cell($top)
left = {}
placed = []
x = 0
spec.each do |s|
  cell = src.cell(s['cell'])
  unless cell
    left[s['cell']] = "no cell #{s['cell']} in #{$lib}"
    next
  end
  raise "lvs_ports: #{s['cell']}: #{s['pins'].size} pins, #{s['labels'].size} labels" \
    if s['pins'].size != s['labels'].size
  # the cell's own labels by name: [metal, text layer, pin layer, point]
  found = Hash.new { |h, k| h[k] = [] }
  metals.each do |m, lt, lp|
    cell.shapes(lt).each do |sh|
      next unless sh.is_text?
      found[sh.text.string] << [m, lt, lp, sh.text.trans.disp]
    end
  end
  places = []
  why = nil
  s['pins'].zip(s['labels']).each do |pin, text|
    where = found[pin].sort_by { |m, _, _, p| [m, p.y, p.x] }
    if where.empty?
      why = "no label #{pin} on Metal1.text or Metal2.text"
      break
    end
    m, lt, lp, p = where.first
    unless cell.shapes(lp).each.any? { |sh| sh.polygon && sh.polygon.inside?(RBA::Point.new(p.x, p.y)) }
      why = "label #{pin} at (#{p.x}, #{p.y}) lies on no #{m}.pin shape"
      break
    end
    places << [lt, text, p]
  end
  if why
    left[s['cell']] = why
    next
  end
  bb = cell.bbox
  t = RBA::Trans.new(x - bb.left, 0)
  top.insert(RBA::CellInstArray.new(cell.cell_index, t))
  places.each do |lt, text, p|
    q = t * RBA::Point.new(p.x, p.y)
    top.shapes(lt).insert(RBA::Text.new(text, RBA::Trans.new(q.x, q.y)))
  end
  if s['stack']
    # the stack on each rail line, and the row's Metal1 follow-pin under it (pdn.tcl draws one
    # over the whole row) from the copy's left to its right, the stack's pads included
    xc = (x - bb.left) * src.dbu + s['stack']
    m1 = Romux::T['pdn_stack']['pads']['Metal1'].map(&:first).max / 2.0
    rw = (Romux::T['rails']['width'] / 2.0 / src.dbu).round
    fx0 = [x, ((xc - m1) / src.dbu).round].min
    fx1 = [x + bb.width, ((xc + m1) / src.dbu).round].max
    Romux::RAIL_LINES.each do |_, y|
      Romux.draw_stack(src, top, xc, y)
      yc = (y / src.dbu).round
      top.shapes(src.layer(*L['Metal1'])).insert(RBA::Box.new(fx0, yc - rw, fx1, yc + rw))
    end
  end
  placed << [s['cell'], x * src.dbu, (x + bb.width) * src.dbu]
  x += bb.width + gap
end
# the wrapper and everything under it only
opt = RBA::SaveLayoutOptions.new
opt.select_cell(top.cell_index)
src.write($gds, opt)
File.write($out, JSON.pretty_generate(left))
File.write($placed, JSON.generate(placed)) if defined?($placed) && $placed
