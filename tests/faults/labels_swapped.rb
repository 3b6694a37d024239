# Deliberate test bug: two pin labels of one cell exchanged (-rd a= -rd b=), the metal unchanged.
# Each label text now sits on the other pin's shape, so the cell's ports name the wrong nets;
# the kit LVS (strict port mode) must fail, pairing the two nets across the exchanged names.
#   klayout -zz -r labels_swapped.rb -rd in=LIB.gds -rd out=BAD.gds -rd cell=romux_tgmux2_1 -rd a=A0 -rd b=A1
require_relative 'lib/fault'

ly = Fault.read
c = Fault.target(ly, Fault.arg('cell'))
a = Fault.arg('a')
b = Fault.arg('b')
found = { a => 0, b => 0 }
%w[Metal1.text Metal2.text].each do |name|
  li = Fault.layer(ly, name)
  c.shapes(li).each do |s|
    next unless s.is_text? && found.key?(s.text_string)
    found[s.text_string] += 1
    t = s.text
    t.string = s.text_string == a ? b : a
    s.text = t
  end
end
missing = found.select { |_, n| n.zero? }.keys
raise "fault: no label #{missing.join(', ')} in #{c.name}" unless missing.empty?
Fault.write(ly)
