# XOR of Activ, GatPoly and Metal1 of every romux cell against every kit standard cell.
#   klayout -zz -r layout/xor.rb -rd lib=build/gds/romux.gds -rd kit=<sg13g2_stdcell.gds> -rd out=<json>
# Writes {romux_cell: [kit cells whose three layers XOR to nothing]}.
require 'json'
require_relative 'lib/romux_layout'

names = %w[Activ GatPoly Metal1]
load_layers = lambda do |path|
  ly = RBA::Layout.new
  ly.read(path)
  lis = names.map { |n| ly.find_layer(*Romux::T['layers'][n]) }
  cells = {}
  ly.each_cell do |c|
    next if c.name =~ /\$|VIA/
    regs = lis.map do |li|
      li ? RBA::Region.new(c.begin_shapes_rec(li)).merged : RBA::Region.new
    end
    # compare shapes relative to the cell's lower-left corner
    bb = regs.inject(RBA::Box.new) { |b, r| b + r.bbox }
    regs = regs.map { |r| r.moved(-bb.left, -bb.bottom) }
    cells[c.name] = [bb.width, bb.height, regs, ly.dbu]
  end
  cells
end
ours = load_layers.call($lib)
kit = load_layers.call($kit)
res = {}
ours.each do |n, (w, h, regs, dbu)|
  res[n] = []
  kit.each do |k, (kw, kh, kregs, kdbu)|
    next unless (w * dbu - kw * kdbu).abs < 1e-6 && (h * dbu - kh * kdbu).abs < 1e-6
    same = regs.zip(kregs).all? { |a, b| (a ^ b).is_empty? }
    res[n] << k if same
  end
end
File.write($out, JSON.pretty_generate(res))
