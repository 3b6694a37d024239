# Planted damage for the block test: one bias track of one cell cut at the cell's left edge.
#   klayout -zz -r tests/cases/cut_bias.rb -rd in=block.gds -rd out=cut.gds -rd cell=romux_sclmux4
#     -rd net=VBN1 -rd template=tech/template.yaml
# The lower copy of the track (tech/template.yaml bias_tracks) loses its first 0.1 um of Metal2.
require 'yaml'
tpl = YAML.load_file($template)
ly = RBA::Layout.new
ly.read($in)
c = ly.cell($cell) or raise "cut_bias: no cell #{$cell} in #{$in}"
y = tpl['bias_tracks'].fetch($net) { raise "cut_bias: no bias track #{$net}" }[0]
w = tpl['bias_tracks']['width']
li = ly.layer(*tpl['layers']['Metal2'])
cut = RBA::DBox.new(0, y - w, 0.1, y + w).to_itype(ly.dbu)
r = RBA::Region.new(c.shapes(li)) - RBA::Region.new(cut)
c.shapes(li).clear
c.shapes(li).insert(r)
ly.write($out)
