# Planted faults for romux's own deck: damaged, flattened copies of laid cells.
#
#   klayout -zz -r checks/damage.rb -rd input=LIB.gds -rd out=FAULTS.gds -rd faults=SPEC[;SPEC..]
#
# SPEC is one of
#   tail:CELL:X1,Y1,X2,Y2   bypass the tail device whose extracted box (um, from the deck's JSON)
#                           this is: its GatPoly over Activ is removed, so source and drain
#                           become one diffusion (the device shorted out of the stack)
#   bias:CELL:NAME          delete the segment of bias track NAME (every copy of it) that lies
#                           within one site of the cell's right edge (tech/template.yaml)
# Each copy is written as top cell CELL__<kind> into OUT; the deck compares it with CELL's
# schematic (it strips the __ suffix).
require 'yaml'

$template ||= File.join(File.dirname(File.dirname(File.expand_path(__FILE__))), 'tech', 'template.yaml')
T = YAML.load_file($template)
LAY = T['layers'].merge(T['romux_deck']['layers'])
src = RBA::Layout.new
src.read($input)
out = RBA::Layout.new
out.dbu = src.dbu

def lyr(ly, name)
  ly.layer(*LAY.fetch(name))
end

$faults.split(';').each do |spec|
  kind, cell, arg = spec.split(':', 3)
  sc = src.cell(cell) or raise "damage: no cell #{cell} in #{$input}"
  c = out.create_cell("#{cell}__#{kind}")
  c.copy_tree(sc)
  c.flatten(true)
  dbu = out.dbu
  case kind
  when 'tail'
    box = RBA::DBox.new(*arg.split(',').map(&:to_f)).to_itype(dbu)
    poly = RBA::Region.new(c.begin_shapes_rec(lyr(out, 'GatPoly')))
    act = RBA::Region.new(c.begin_shapes_rec(lyr(out, 'Activ')))
    cut = poly & act & RBA::Region.new(box)
    raise "damage: no gate in #{arg} of #{cell}" if cut.is_empty?
    keep = poly - cut                       # computed before the layer is cleared
    c.shapes(lyr(out, 'GatPoly')).clear
    c.shapes(lyr(out, 'GatPoly')).insert(keep)
  when 'bias'
    bt = T['bias_tracks']
    w = bt['width'].to_f
    prb = c.dbbox_per_layer(lyr(out, 'prBoundary'))
    prb = c.dbbox if prb.empty?
    site = T['site']['width'].to_f
    m2 = RBA::Region.new(c.begin_shapes_rec(lyr(out, 'Metal2')))
    cut = RBA::Region.new
    bt.fetch(arg).each do |y|
      cut.insert(RBA::DBox.new(prb.right - site, y - w / 2, prb.right, y + w / 2).to_itype(dbu))
    end
    raise "damage: no #{arg} track in #{cell}" if (m2 & cut).is_empty?
    keep = m2 - cut
    c.shapes(lyr(out, 'Metal2')).clear
    c.shapes(lyr(out, 'Metal2')).insert(keep)
  else
    raise "damage: unknown fault #{kind}"
  end
end
out.write($out)
