# Shared steps of the planted-fault scripts (tests/faults/*.rb); nothing here is a fault itself.
# A script reads the copy given as -rd in=, damages one cell (or a renamed copy of it, -rd as=,
# so that several faults of one cell sit side by side in one GDS), and writes -rd out=.
# Shapes are found by the tag the generators write as a GDS property (tech/template.yaml
# shape_tags); a fault that finds nothing to damage raises, so it is never silently harmless.
require 'yaml'

module Fault
  ROOT = File.expand_path('../../..', __dir__)
  T = YAML.load_file(File.join(ROOT, 'tech', 'template.yaml'))
  KEY = T['shape_tags']['property']

  # -rd NAME=VALUE (KLayout sets the global $NAME)
  def self.opt(name)
    global_variables.include?(:"$#{name}") ? eval("$#{name}").to_s : nil
  end

  def self.arg(name)
    v = opt(name)
    raise "fault: -rd #{name}= is required" if v.nil? || v.empty?
    v
  end

  def self.read
    ly = RBA::Layout.new
    ly.read(arg('in'))
    ly
  end

  def self.write(ly)
    ly.write(arg('out'))
  end

  def self.layer(ly, name)
    ly.layer(*T['layers'].fetch(name) { raise "fault: no layer #{name} in the template" })
  end

  # the cell to damage: NAME itself, or (-rd as=) a new copy of it named so
  def self.target(ly, name)
    c = ly.cell(name) or raise "fault: no cell #{name} in #{arg('in')}"
    as = opt('as')
    return c if as.nil? || as.empty?
    raise "fault: a cell #{as} is in #{arg('in')} already" if ly.cell(as)
    n = ly.create_cell(as)
    n.copy_tree(c)
    n
  end

  # delete every shape of cell c carrying tag; the number deleted (raises on none)
  def self.delete_tagged(ly, c, tag)
    n = 0
    ly.layer_indexes.each do |li|
      doomed = []
      c.shapes(li).each { |s| doomed << s if s.property(KEY) == tag }
      doomed.each { |s| c.shapes(li).erase(s) }
      n += doomed.size
    end
    raise "fault: no shape tagged #{tag} in #{c.name}" if n.zero?
    n
  end
end
