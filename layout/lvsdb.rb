# What the kit LVS found unequal, read from its cross-reference (.lvsdb).
#   klayout -zz -r layout/lvsdb.rb -rd db=<run_dir/x.lvsdb> -rd out=<json>
# Writes {"circuits": {name: status}, "nets"|"devices"|"pins": [{circuit, layout, schematic,
# status}]} listing every pair whose status is not a match (an unpaired side is null), and
# "renamed": [{circuit, layout, schematic}] the nets whose label names another net, and the
# schematic's port nets whose layout net carries another label or none.
# A device pair the comparer paired but whose parameters differ beyond the device class's
# tolerance (status MatchWithWarning: the kit's MOS classes keep KLayout's default compare of
# W and L) is listed under "devices" too, with "parameters": {"layout": {W, L, ..},
# "schematic": {..}} (the class's primary parameters) and "message": "parameters differ: W
# layout 0.74 schematic 0.741" naming each primary parameter whose values differ.
require 'json'

raise "lvsdb: no file #{$db}" unless File.exist?($db)
lvs = RBA::LayoutVsSchematic.new
lvs.read($db)
xref = lvs.xref
raise "lvsdb: #{$db} holds no cross-reference (the comparison did not run)" unless xref

X = RBA::NetlistCrossReference
# a net or pin paired with a warning is an ambiguous pairing the comparer resolved, not a fault;
# a device pair carries the warning when the comparer paired it though its parameters differ
ok = [X::Match, X::MatchWithWarning, X::Skipped]
dev_ok = [X::Match, X::Skipped]
stat = ->(s) { s.to_s.sub(/.*::/, '') }
name = lambda do |o|
  next nil unless o
  if o.respond_to?(:expanded_name)
    o.expanded_name
  elsif o.respond_to?(:name)
    o.name
  end
end
# a device's primary parameters (for MOS: L, W), rounded to 1e-9 um against float noise
params = lambda do |dev|
  dev.device_class.parameter_definitions.select(&:is_primary?).to_h do |pd|
    [pd.name, dev.parameter(pd.id).round(9)]
  end
end
res = { 'circuits' => {}, 'nets' => [], 'devices' => [], 'pins' => [], 'renamed' => [] }
xref.each_circuit_pair do |cp|
  cn = name.call(cp.first) || name.call(cp.second)
  res['circuits'][cn] = stat.call(cp.status)
  xref.each_net_pair(cp) do |p|
    ln = name.call(p.first)
    sn = name.call(p.second)
    # a labelled net paired by topology with a schematic net of another name: the kit's strict
    # port mode fails it (a mislabelled port), though the pair itself counts as a match
    # (or a schematic port net paired with an unlabelled layout net)
    port = p.second && p.second.pin_count.positive?
    if sn && (ln.nil? || ln.upcase != sn.upcase) && (port || (ln && ln !~ /^\$/))
      res['renamed'] << { 'circuit' => cn, 'layout' => ln, 'schematic' => sn }
    end
    next if ok.include?(p.status)
    res['nets'] << { 'circuit' => cn, 'layout' => name.call(p.first), 'schematic' => name.call(p.second),
                     'status' => stat.call(p.status) }
  end
  xref.each_device_pair(cp) do |p|
    next if dev_ok.include?(p.status)
    d = { 'circuit' => cn, 'layout' => name.call(p.first), 'schematic' => name.call(p.second),
          'status' => stat.call(p.status) }
    if p.first && p.second
      d['parameters'] = { 'layout' => params.call(p.first), 'schematic' => params.call(p.second) }
      differ = d['parameters']['layout'].keys.select do |k|
        (d['parameters']['layout'][k] - d['parameters']['schematic'][k].to_f).abs > 1e-12
      end
      d['message'] = 'parameters differ: ' + differ.map do |k|
        "#{k} layout #{d['parameters']['layout'][k]} schematic #{d['parameters']['schematic'][k]}"
      end.join(', ') unless differ.empty?
    end
    res['devices'] << d
  end
  xref.each_pin_pair(cp) do |p|
    next if ok.include?(p.status)
    res['pins'] << { 'circuit' => cn, 'layout' => name.call(p.first), 'schematic' => name.call(p.second),
                     'status' => stat.call(p.status) }
  end
end
File.write($out, JSON.pretty_generate(res))
