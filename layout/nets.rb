# Same-named Metal2 labels must be one drawn net. The kit LVS takes a label's name for the net
# it sits on, so two pieces of one name (a bias track's two copies, a strap's tap) that are not
# joined by metal can still match the schematic; this check follows the metal only
# (Metal1, Via1, Metal2, Via2, Metal3), no labels, no devices.
#   klayout -zz -r layout/nets.rb -rd lib=build/gds/romux.gds -rd out=<json>
# Writes {cell: {label: number of separate nets carrying it}}.
require 'json'
require_relative 'lib/romux_layout'

ly = RBA::Layout.new
ly.read($lib)
L = Romux::T['layers']
res = {}
ly.top_cells.each do |c|
  l2n = RBA::LayoutToNetlist.new(RBA::RecursiveShapeIterator.new(ly, c, []))
  lay = {}
  %w[Metal1 Via1 Metal2 Via2 Metal3].each do |n|
    li = ly.find_layer(*L[n])
    lay[n] = li ? l2n.make_layer(li, n) : l2n.make_layer(n)
  end
  %w[Metal1 Via1 Metal2 Via2 Metal3].each_cons(2) { |a, b| l2n.connect(lay[a], lay[b]) }
  %w[Metal1 Via1 Metal2 Via2 Metal3].each { |n| l2n.connect(lay[n]) }
  l2n.extract_netlist
  lt = ly.find_layer(*L['Metal2.text'])
  nets = Hash.new { |h, k| h[k] = [] }
  if lt
    it = c.begin_shapes_rec(lt)
    until it.at_end?
      s = it.shape
      if s.is_text?
        p = it.trans * s.text.trans.disp
        net = l2n.probe_net(lay['Metal2'], RBA::Point.new(p.x, p.y))
        nets[s.text_string] << (net ? net.cluster_id : "none@#{p}")
      end
      it.next
    end
  end
  res[c.name] = nets.transform_values { |v| v.uniq.size }
end
File.write($out, JSON.pretty_generate(res))
