# Deliberate test bug: one bias track (Metal2) of one STSCL cell cut at the cell's left edge, breaking the track across that abutment.
#   klayout -zz -r tests/faults/cut_bias.rb -rd in=block.gds -rd out=cut.gds -rd cell=romux_sclmux4
#     -rd net=VBN1 -rd template=tech/template.yaml
# Applied to a copy of the merged block GDS (build/block/muxblock/muxblock.gds): the lower copy of
# the track NET (tech/template.yaml bias_tracks) in CELL loses its first 0.1 um of Metal2. romux's
# deck on the block must name the broken abutment (RX.BT1, tests/test_block.py::
# test_scl_bias_cut_caught_by_deck). Raises when the cell, the track or any Metal2 to cut is missing.
require 'yaml'
tpl = YAML.load_file($template)
ly = RBA::Layout.new
ly.read($in)
c = ly.cell($cell) or raise "cut_bias: no cell #{$cell} in #{$in}"
y = tpl['bias_tracks'].fetch($net) { raise "cut_bias: no bias track #{$net}" }[0]
w = tpl['bias_tracks']['width']
li = ly.layer(*tpl['layers']['Metal2'])
cut = RBA::DBox.new(0, y - w, 0.1, y + w).to_itype(ly.dbu)
before = RBA::Region.new(c.shapes(li))
r = before - RBA::Region.new(cut)
(before - r).is_empty? and raise "cut_bias: no Metal2 of #{$net} under the cut in #{$cell}"
c.shapes(li).clear
c.shapes(li).insert(r)
ly.write($out)
