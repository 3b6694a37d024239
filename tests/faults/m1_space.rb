# Deliberate test bug: a Metal1 bar in one cell closer than M1.b to its top VSS rail.
# The bar is a vertical Metal1 strip (the generators' strip width and minimum length) at the
# cell's edge margin, its top end 6 grid steps closer to the rail than the kit's M1.b allows;
# the kit DRC must name M1.b and only it.
#   klayout -zz -r m1_space.rb -rd in=LIB.gds -rd out=BAD.gds -rd cell=romux_tgmux2_1
require_relative 'lib/fault'

ly = Fault.read
c = Fault.target(ly, Fault.arg('cell'))
t = Fault::T
r = t['rules']
d = t['devices']
h = t['site']['height']
top = h - t['rails']['width'] / 2 - (r['M1_b'] - 6 * r['grid'])
len = (r['M1_d'] / d['strip_w'] / r['grid'] - 1e-9).ceil * r['grid']   # M1.d at the strip width
x = d['edge_margin']
box = RBA::DBox.new(x - d['strip_w'] / 2, top - len, x + d['strip_w'] / 2, top)
c.shapes(Fault.layer(ly, 'Metal1')).insert(box.to_itype(ly.dbu))
Fault.write(ly)
