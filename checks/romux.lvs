# romux's own deck: net-aware checks the kit's DRC cannot make (KLayout LVS-mode Ruby).
#
#   klayout -b -r checks/romux.lvs -rd input=LIB.gds -rd json=OUT.json [-rd rdb=OUT.lyrdb]
#           [-rd cells=A,B] [-rd cdl=REF1.cdl,REF2.cdl] [-rd template=tech/template.yaml]
#
# One run checks every top cell of the library GDS (or the listed ones); each is a "unit"
# (a cell, an abutment array, a block, a damaged copy). Rules (IDs in every comment and
# message; numbers and IDs come from tech/template.yaml, section romux_deck, and its rules):
#
#   NW.b1   kit rule NW.b1, applied to drain-tied load wells with true nets: a load well
#           (an NWell whose net is not a power net) closer than NW_b1 to any NWell on another
#           net. The kit DRC joins source and drain through Activ, so its NW.b1 sees a load
#           well as VDD and misses this; here the nets come from a device extraction that
#           splits source from drain (as the kit LVS does).
#   RX.LW1  a load well holding anything but exactly one PMOS.
#   RX.BT1  a bias track (Metal2 VBN1/VBN2/VBP at the template's y and width) that does not
#           run the full width of a bias cell, or that does not continue across the edge
#           into an abutting bias cell (abutment arrays, placed blocks).
#   RX.TS1  a tail stack (series NMOS gated by the tail bias nets, from the ground net up)
#           with other series counts than the schematic (the CDL generated from cells/).
#
# Extraction is flat on purpose: a hierarchical (deep) extraction gives every instance of a
# cell the same net identity, so two abutted copies of one STSCL cell would see each
# other's load wells as "same net". The layer derivations and connections follow the kit's
# LVS rule_decks (general_derivations.lvs, mos_derivations.lvs, general_connections.lvs):
# n-type Activ is Activ not pSD (nSD 7/0 is an exclusion layer in this kit, not an implant),
# ntap = n-Activ in NWell, PMOS bulk = NWell, NMOS bulk = PWell.

require 'yaml'
require 'json'

flat

$template ||= File.join(File.dirname(File.dirname(File.expand_path(__FILE__))), 'tech', 'template.yaml')
$input or raise "romux deck: give -rd input=LIB.gds"
$json or raise "romux deck: give -rd json=OUT.json"

TPL = YAML.load_file($template)
DECK = TPL['romux_deck'] or raise "romux deck: #{$template} has no romux_deck section"
RID = DECK['rule_ids']
LAYERS = TPL['layers'].merge(DECK['layers'])
NW_B1 = TPL['rules'][DECK['well_space_rule']].to_f
POWER = DECK['power_nets']
GROUND = DECK['ground_nets']
TAIL_GATES = DECK['tail_gate_nets']
LOAD_DEVICES = DECK['load_well_devices'].to_i
BT = TPL['bias_tracks']
BIAS = BT.keys.reject { |k| k == 'width' }.map(&:upcase)
EPS = DECK['abut_probe'].to_f

def ld(name)
  LAYERS.fetch(name)
end

# ---------------------------------------------------------------- references (CDL)
def names_of(n)
  (n || '').split(',').map { |s| s.strip.upcase }
end

# Tail chains of one circuit: series NMOS gated by a tail net, from a ground net upward;
# components split at the ground net; returns the sorted longest-path device counts.
def tail_chains(devs)
  # devs: [[s, d, id]] with net keys; ground nets are :gnd
  adj = Hash.new { |h, k| h[k] = [] }
  devs.each do |s, d, id|
    next if s == d                   # a device with source = drain is no series element
    adj[s] << [d, id]; adj[d] << [s, id]
  end
  # components over non-ground nets
  comp = {}
  devs.each do |s, d, id|
    [s, d].each { |n| comp[n] ||= n unless n == :gnd }
  end
  find = lambda { |n| comp[n] == n ? n : (comp[n] = find.call(comp[n])) }
  devs.each do |s, d, _|
    next if s == :gnd || d == :gnd
    a, b = find.call(s), find.call(d); comp[a] = b if a != b
  end
  groups = Hash.new { |h, k| h[k] = [] }
  devs.each { |s, d, id| n = (s == :gnd ? d : s); groups[n == :gnd ? :gnd : find.call(n)] << id }
  groups.keys.map do |g|
    best = 0
    walk = lambda do |net, used, len|
      best = len if len > best
      adj[net].each do |nxt, id|
        next if used.include?(id) || nxt == :gnd
        next unless g == :gnd || find.call(nxt) == g
        walk.call(nxt, used + [id], len + 1)
      end
    end
    walk.call(:gnd, [], 0)
    best
  end.sort
end

def circuit_tail_devs(circ, name_of)
  devs = []
  circ.each_device do |d|
    dc = d.device_class
    next unless dc.name.downcase.include?('nmos')
    g = d.net_for_terminal(dc.terminal_id('G'))
    next unless g && (names_of(name_of.call(g)) & TAIL_GATES).any?
    key = lambda do |n|
      next :gnd if n && (names_of(name_of.call(n)) & GROUND).any?
      n ? n.cluster_id.to_s + ':' + n.expanded_name : :none
    end
    devs << [key.call(d.net_for_terminal(dc.terminal_id('S'))), key.call(d.net_for_terminal(dc.terminal_id('D'))), d]
  end
  devs
end

REF = {}
REF_PINS = {}
($cdl || '').split(',').each do |f|
  next unless File.exist?(f)
  nl = RBA::Netlist.new
  nl.read(f, RBA::NetlistSpiceReader.new)
  nl.each_circuit do |c|
    key = c.name.upcase
    REF[key] = tail_chains(circuit_tail_devs(c, lambda { |n| n.name }))
    REF_PINS[key] = []
    c.each_pin { |p| REF_PINS[key] << p.name.upcase }
  end
end

def ref_name(cell_name)
  cell_name.sub(/__.*\z/, '').upcase
end

# expected tail chains of a cell: its schematic, or the sum of its instances'
def expected_chains(cell, memo = {})
  key = ref_name(cell.name)
  return REF[key] if REF.key?(key)
  return memo[cell.cell_index] if memo.key?(cell.cell_index)
  res = []
  cell.each_inst { |inst| expected_chains(inst.cell, memo).each { |c| res.concat([c] * inst.size) } }
  memo[cell.cell_index] = res.sort
end

# ---------------------------------------------------------------- bias cells
LAYOUT = RBA::Layout.new
LAYOUT.read($input)
LI = {}
%w(Metal2.text prBoundary).each { |n| LI[n] = LAYOUT.find_layer(*ld(n)) }
PRB2 = DECK['layers']['prBoundary.drawing'] && LAYOUT.find_layer(*ld('prBoundary.drawing'))

def own_bias_names(cell)
  names = []
  names.concat(REF_PINS.fetch(ref_name(cell.name), []) & BIAS)
  %w(Metal2.text).each do |n|   # bias tracks carry their name on Metal2.text
    next unless LI[n]
    cell.shapes(LI[n]).each { |s| names << s.text_string.upcase if s.is_text? && BIAS.include?(s.text_string.upcase) }
  end
  names.uniq
end

def cell_box(cell)
  b = RBA::DBox.new
  [LI['prBoundary'], PRB2].compact.each { |l| b += cell.dbbox_per_layer(l) }
  b.empty? ? cell.dbbox : b
end

# every placement (flattened transformation) of a bias cell under top, top included
def bias_placements(top)
  out = []
  rec = lambda do |cell, tr|
    names = own_bias_names(cell)
    out << [cell, tr, names] unless names.empty?
    cell.each_inst do |inst|
      inst.cell_inst.each_cplx_trans { |t| rec.call(inst.cell, tr * t.to_trans.to_dtype(LAYOUT.dbu)) } rescue
        inst.cell_inst.each_trans { |t| rec.call(inst.cell, tr * RBA::DCplxTrans.new(t.to_dtype(LAYOUT.dbu))) }
    end
  end
  rec.call(top, RBA::DCplxTrans.new)
  out
end

# the polygons of a region touching a box, from a box tree (RBA::Shapes): a boolean of a small
# region against them gives what one against the whole region would, without scanning it all
def local_index(region)
  sh = RBA::Shapes.new
  sh.insert(region)
  lambda do |box|
    r = RBA::Region.new
    sh.each_touching(box) { |s| r.insert(s.polygon) }
    r
  end
end

def band(name, y, x0, x1)
  w = BT['width'].to_f
  RBA::DBox.new(x0, y - w / 2, x1, y + w / 2)
end

# ---------------------------------------------------------------- the units
units = $cells ? $cells.split(',') : LAYOUT.top_cells.map(&:name)
result = {}
rdb = RBA::ReportDatabase.new('romux_deck')
rdb.top_cell_name = File.basename($input)
cats = {}
RID.each { |k, id| cats[id] = rdb.create_category(id) }

units.each do |u|
  top = LAYOUT.cell(u) or raise "romux deck: no cell #{u} in #{$input}"
  src = source(LAYOUT, top)
  marks = Hash.new { |h, k| h[k] = [] }
  info = {}

  activ = src.input(*ld('Activ'))
  poly = src.input(*ld('GatPoly'))
  cont = src.input(*ld('Cont'))
  psd = src.input(*ld('pSD'))
  nsd = src.input(*ld('nSD'))
  tgo = src.input(*ld('ThickGateOx'))
  nwell = src.input(*ld('NWell'))
  m1 = src.input(*ld('Metal1'))
  via1 = src.input(*ld('Via1'))
  m2 = src.input(*ld('Metal2'))
  via2 = src.input(*ld('Via2'))
  m3 = src.input(*ld('Metal3'))
  m1t = src.labels(*ld('Metal1.text'))
  m2t = src.labels(*ld('Metal2.text'))
  nwt = src.labels(*ld('NWell.text'))

  chip = extent.sized(NW_B1.um)
  pwell = chip - nwell
  nactiv = activ - psd
  pactiv = activ & psd
  tgate = poly & activ
  ngate = (nactiv & tgate) - nsd - tgo
  pgate = (pactiv & tgate) - nsd - tgo
  nsd_fet = nactiv.not(nwell).interacting(ngate) - ngate
  psd_fet = pactiv.and(nwell).interacting(pgate) - pgate
  ntap = (nactiv & nwell) - poly
  ptap = (pactiv & pwell) - poly
  nsd_ptap = nsd_fet.edges.and(ptap.edges).extended(:in => 1.nm, :out => 1.nm)
  psd_ntap = psd_fet.edges.and(ntap.edges).extended(:in => 1.nm, :out => 1.nm)

  nx = DRC::DRCNetter.new(self)
  nx.extract_devices(mos4('sg13_lv_nmos'), { 'SD' => nsd_fet, 'G' => ngate, 'tS' => nsd_fet, 'tD' => nsd_fet, 'tG' => poly, 'W' => pwell })
  nx.extract_devices(mos4('sg13_lv_pmos'), { 'SD' => psd_fet, 'G' => pgate, 'tS' => psd_fet, 'tD' => psd_fet, 'tG' => poly, 'W' => nwell })
  nx.connect(pwell, ptap)
  nx.connect(nwell, ntap)
  [ntap, ptap, poly, nsd_fet, psd_fet].each { |l| nx.connect(l, cont) }
  nx.connect(cont, m1)
  nx.connect(m1, via1)
  nx.connect(via1, m2)
  nx.connect(m2, via2)     # STSCL bias straps: the two copies of a track and the tail gates' taps
  nx.connect(via2, m3)
  nx.connect(nsd_fet, nsd_ptap); nx.connect(nsd_ptap, ptap)
  nx.connect(psd_fet, psd_ntap); nx.connect(psd_ntap, ntap)
  nx.connect(nwell, nwt)
  nx.connect(m1, m1t)
  nx.connect(m2, m2t)
  nl = nx.netlist
  circ = nl.circuit_by_name(u) || nl.top_circuits.first
  orig = {}
  if circ
    circ.each_net do |n|
      uniq = "#{n.name}##{n.cluster_id}"
      orig[uniq] = n.name
      n.name = uniq
    end
  end
  name_of = lambda { |n| orig.fetch(n.name, n.name) }

  # NW.b1 (kit rule, true nets): load well to any well on another net
  wells = nwell.nets(nx)
  power = {}
  load_polys = RBA::Region.new
  by_net = Hash.new { |h, k| h[k] = RBA::Region.new }
  wells.data.each do |p|
    key = p.properties.values.first
    key = key.is_a?(Array) ? key[0] : key.to_s
    by_net[key].insert(p)
  end
  nw_near = local_index(nwell.data)
  load_wells = []          # [net name, polygon]
  by_net.each do |key, reg|
    nm = orig.fetch(key, key)
    next if (names_of(nm) & POWER).any?
    (reg.merged & nw_near.call(reg.bbox)).each { |poly| load_wells << [nm, poly] }
  end
  if !load_wells.empty?
    loads = RBA::Region.new; load_wells.each { |_, p| loads.insert(p) }
    load_layer = DRC::DRCLayer.new(self, loads)
    others = wells.data
    viol = wells.space(NW_B1.um, props_ne).data       # edge pairs between wells on different nets
    near_loads = local_index(loads.sized(1))
    viol.each do |ep|
      poly = ep.polygon(0)
      next unless RBA::Region.new(poly).interacting(near_loads.call(poly.bbox)).count > 0
      marks[RID['well_space']] << [poly.to_dtype(LAYOUT.dbu).to_s,
        "NW.b1: drain-tied load well closer than #{NW_B1} um to an NWell on another net (kit rule NW.b1, with source and drain split)"]
    end
  end

  info['load_wells'] = load_wells.map { |nm, _| nm }.sort

  # RX.LW1: a load well holds exactly one PMOS and nothing else
  tg = tgate.data
  pg = pgate.data
  load_wells.each do |nm, poly|
    r = RBA::Region.new(poly)
    n_all = tg.interacting(r).count
    n_p = pg.inside(r).count
    next if n_all == LOAD_DEVICES && n_p == LOAD_DEVICES
    marks[RID['load_well']] << [poly.to_dtype(LAYOUT.dbu).to_s,
      "RX.LW1: drain-tied load well #{nm.empty? ? '(unnamed)' : nm} holds #{n_p} PMOS and #{n_all - n_p} other devices; it must hold exactly #{LOAD_DEVICES} PMOS"]
  end

  # RX.BT1: bias tracks run the full width of every bias cell and continue into abutting ones
  placements = bias_placements(top)
  unless placements.empty?
    m2_near = local_index(m2.data.merged)
    dbu = LAYOUT.dbu
    boxes = placements.map { |cell, tr, names| [tr * cell_box(cell), names] }
    at_x = Hash.new { |h, k| h[k] = [] }    # placements by their left and right edges (dbu)
    boxes.each_with_index { |(ob, _), j| [ob.left, ob.right].map { |x| (x / dbu).round }.uniq.each { |k| at_x[k] << j } }
    boxes.each_with_index do |(bx, names), i|
      names.each do |nm|
        BT.fetch(nm).each do |yy|
          ylo, yhi = nil, nil
          # the track's y in this placement: transform the band of the cell
          cell, tr, _ = placements[i]
          cb = cell_box(cell)
          b = tr * band(nm, yy, cb.left, cb.right)
          ib = b.to_itype(dbu)
          miss = RBA::Region.new(ib) - m2_near.call(ib)
          miss.each do |p|
            marks[RID['bias_track']] << [p.to_dtype(dbu).to_s,
              "RX.BT1: bias track #{nm} (Metal2, y=#{yy}) does not run the full width of #{cell.name}"]
          end
          # continuity into an abutting bias cell that carries the same track
          near = [b.left, b.right].flat_map { |x| k = (x / dbu).round; (k - 1..k + 1).flat_map { |kk| at_x.fetch(kk, []) } }
          near.uniq.sort.each do |j|
            ob, onames = boxes[j]
            next if j == i || !onames.include?(nm)
            next if (ob & bx).area > 0   # one holds the other (a row over its cells): no abutment
            next unless (ob.top > b.bottom && ob.bottom < b.top)
            [b.left, b.right].each do |x|
              next unless (x - ob.left).abs < dbu / 2 || (x - ob.right).abs < dbu / 2
              probe = RBA::DBox.new(x - EPS, b.bottom, x + EPS, b.top).to_itype(dbu)
              gap = RBA::Region.new(probe) - m2_near.call(probe)
              gap.each do |p|
                marks[RID['bias_track']] << [p.to_dtype(dbu).to_s,
                  "RX.BT1: bias track #{nm} (Metal2) broken at the abutment of #{cell.name} and #{placements[j][0].name} (x=#{x.round(3)})"]
              end
            end
          end
        end
      end
    end
  end

  # RX.TS1: tail stacks as deep as the schematic
  if circ
    devs = circuit_tail_devs(circ, name_of)
    got = tail_chains(devs)
    want = expected_chains(top)
    info['tail_chains'] = got
    info['tail_chains_ref'] = want
    info['tail_devices'] = devs.map do |_, _, d|
      g = d.net_for_terminal(d.device_class.terminal_id('G'))
      ab = d.device_abstract
      bb = ab ? (d.trans * nx.l2n_data.internal_layout.cell(ab.cell_index).dbbox) : RBA::DBox.new
      { 'gate' => names_of(name_of.call(g)).join(','), 'box' => [bb.left, bb.bottom, bb.right, bb.top] }
    end
    if got != want
      boxes = info['tail_devices'].map { |t| RBA::DBox.new(*t['box']) }
      boxes = [top.dbbox] if boxes.empty?
      boxes.each do |bb|
        marks[RID['tail_stack']] << [RBA::DPolygon.new(bb).to_s,
          "RX.TS1: tail stack series counts #{got.inspect} in the layout, #{want.inspect} in the schematic"]
      end
    end
  end

  rcell = rdb.create_cell(u)
  marks.each do |id, list|
    list.each do |geo, msg|
      it = rdb.create_item(rcell.rdb_id, cats[id].rdb_id)
      it.add_value(RBA::DPolygon.from_s(geo))
      it.add_value(msg)
    end
  end
  result[u] = { 'violations' => RID.values.map { |id| [id, marks[id].map { |g, m| { 'where' => g, 'message' => m } }] }.to_h }.merge(info)
end

rdb.save($rdb) if $rdb
File.write($json, JSON.pretty_generate({ 'input' => $input, 'units' => result }))
