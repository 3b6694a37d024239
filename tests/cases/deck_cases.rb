# Test layouts for romux's own deck (checks/romux.lvs): a must-pass and a must-fail layout
# for each rule, drawn here on the kit's layers, every number from tech/template.yaml.
#
#   klayout -zz -r tests/cases/deck_cases.rb -rd out=build/deck/cases.gds [-rd template=...]
#
# Writes OUT (one top cell per case) and OUT with .cdl (the schematic of the tail-stack
# cases, the reference rule RX.TS1 compares with). Case names: deck_<rule>_<pass|fail>[_what].
require 'yaml'

$template ||= File.join(File.dirname(File.dirname(File.dirname(File.expand_path(__FILE__)))), 'tech', 'template.yaml')
$out or raise 'deck_cases: give -rd out=FILE.gds'
T = YAML.load_file($template)
R = T['rules']
D = T['romux_deck']
LAY = T['layers'].merge(D['layers'])
BT = T['bias_tracks']
SITE = T['site']
NW_B1 = R[D['well_space_rule']].to_f
G = R['grid'].to_f

LY = RBA::Layout.new
LY.dbu = 0.001

def li(name)
  LY.layer(*LAY.fetch(name))
end

def snap(v)
  (v / G).round * G
end

def rect(c, layer, x1, y1, x2, y2)
  c.shapes(li(layer)).insert(RBA::DBox.new(snap(x1), snap(y1), snap(x2), snap(y2)))
end

def text(c, layer, s, x, y)
  c.shapes(li(layer)).insert(RBA::DText.new(s, RBA::DTrans.new(RBA::DVector.new(snap(x), snap(y)))))
end

CA = R['Cnt_a'].to_f            # contact
CC = R['Cnt_c'].to_f            # Activ enclosure of Cont
CF = R['Cnt_f'].to_f            # Cont on Activ to GatPoly
SD = CF + CA + CC               # source/drain length of a device
M1E = R['M1_c1'].to_f
GATC = R['Gat_c'].to_f
CD = R['Cnt_d'].to_f
CE = R['Cnt_e'].to_f

# a contacted square with a Metal1 pad, centred at (x, y); returns the pad box
def contact(c, x, y)
  h = CA / 2
  rect(c, 'Cont', x - h, y - h, x + h, y + h)
  rect(c, 'Metal1', x - h - M1E, y - h - M1E, x + h + M1E, y + h + M1E)
  [x, y]
end

# horizontal MOS chain on one Activ strip: gates = [[l, gate_net], ...], sds = [net or nil]
# (one more than gates; nil = no contact). Returns the centres of the S/D contacts and the
# gate pads. Bottom-left of the Activ at (x, y), width w.
def chain(c, kind, x, y, w, gates, sds, labels: true)
  cx = x
  pts = { sd: [], g: [] }
  xs = []
  gates.each_with_index do |(l, _), i|
    len = i == 0 ? SD : 2 * CF + CA
    xs << [cx, cx + len]
    cx += len
    pts[:g] << [cx, cx + l]
    cx += l
  end
  xs << [cx, cx + SD]
  rect(c, 'Activ', x, y, cx + SD, y + w)
  rect(c, 'pSD', x - R['pSD_c1'].to_f, y - R['pSD_c1'].to_f, cx + SD + R['pSD_c1'].to_f, y + w + R['pSD_c1'].to_f) if kind == :p
  sds.each_with_index do |net, i|
    a, b = xs[i]
    xm = (i == 0 ? b - CF - CA / 2 : (i == sds.size - 1 ? a + CF + CA / 2 : (a + b) / 2))
    p = contact(c, xm, y + w / 2)
    pts[:sd] << p
    text(c, 'Metal1.text', net, *p) if net && labels
  end
  pts[:g].each_with_index do |(a, b), i|
    pad = CA + 2 * CD
    xm = (a + b) / 2
    top = y + w + CE + pad
    rect(c, 'GatPoly', a, y - GATC, b, y + w + GATC)
    rect(c, 'GatPoly', xm - pad / 2, y + w, xm + pad / 2, top)
    p = contact(c, xm, top - pad / 2)
    text(c, 'Metal1.text', gates[i][1], *p) if labels
    pts[:g][i] = p
  end
  pts
end

def m1_wire(c, p, q)
  h = CA / 2 + M1E
  rect(c, 'Metal1', [p[0], q[0]].min - h, [p[1], q[1]].min - h, [p[0], q[0]].max + h, [p[1], q[1]].max + h)
end

NWC = R['NW_c'].to_f
NWE = R['NW_e'].to_f
W_P = 0.30 # the load PMOS width of the STSCL schematic class (any width >= a contacted Activ works)
L_P = 1.00

# a PMOS in its own NWell with an ntap: the well's net is the ntap's, tied by Metal1 to the
# net `tie` side of the device ('d' = drain-tied load, 's' = a VDD well). Returns the well box.
# extra: additional [l, gate] devices on the same strip (a shared well).
def pwell_device(c, x, y, s_net, g_net, d_net, tie, extra = [])
  gates = [[L_P, g_net]] + extra.map { |l, g, _| [l, g] }
  sds = [s_net, d_net] + extra.map { |_, _, n| n }
  pts = chain(c, :p, x, y, W_P, gates, sds)
  right = pts[:sd][-1][0] + CA / 2 + CC
  tx = right + R['Act_b'].to_f + 0.5 + CA / 2 + CC
  $last_source = pts[:sd][0]
  rect(c, 'Activ', tx - CA / 2 - CC, y, tx + CA / 2 + CC, y + W_P)
  tp = contact(c, tx, y + W_P / 2)
  t = tie == 'd' ? pts[:sd][1] : pts[:sd][0]
  m1_wire(c, t, [t[0], y - 0.5])
  m1_wire(c, [t[0], y - 0.5], [tx, y - 0.5])
  m1_wire(c, [tx, y - 0.5], tp)
  box = [x - NWC, y - 0.5 - NWC - 0.2, tx + CA / 2 + CC + NWE, pts[:g][0][1] + 0.5]
  rect(c, 'NWell', *box)
  box
end

# drain-tied load next to a VDD well at `gap`
def wells_case(name, gap)
  c = LY.create_cell(name)
  b = pwell_device(c, 0, 1.0, 'VDD', 'VBP', 'X_P', 'd')
  s1 = $last_source
  x2 = b[2] + gap + NWC
  pwell_device(c, x2, 1.0, 'VDD', 'VDD', 'Y', 's')
  vdd_rail(c, s1, $last_source)
  c
end

# the sources' Metal1 joined above the devices, as a VDD rail joins them in a cell: the
# kit DRC then sees one net from the VDD well through the load's channel into its well
def vdd_rail(c, p, q)
  y = 3.0
  m1_wire(c, p, [p[0], y]); m1_wire(c, [p[0], y], [q[0], y]); m1_wire(c, [q[0], y], q)
end

# --- NW.b1
wells_case('deck_nw_pass', NW_B1)
wells_case('deck_nw_fail', NW_B1 - 0.3)
# two VDD wells closer than NW.b1 are one net (NW.b1 is for different nets only)
c = LY.create_cell('deck_nw_pass_samenet')
b = pwell_device(c, 0, 1.0, 'VDD', 'A', 'Y1', 's')
s1 = $last_source
pwell_device(c, b[2] + 1.0 + NWC, 1.0, 'VDD', 'A', 'Y2', 's')
vdd_rail(c, s1, $last_source)

# two abutted copies of one cell: their load wells are on different nets (X_P of each copy),
# which a hierarchical extraction would give one identity; the VDD rail joins across
def twins_case(name, margin)
  u = LY.create_cell(name + '_unit')
  b = pwell_device(u, margin + NWC, 1.0, 'VDD', 'VBP', 'X_P', 'd')
  w = b[2] + margin
  s = $last_source
  m1_wire(u, s, [s[0], 3.0])
  m1_wire(u, [0, 3.0], [w, 3.0])
  c = LY.create_cell(name)
  c.insert(RBA::DCellInstArray.new(u.cell_index, RBA::DTrans.new(RBA::DVector.new(0, 0))))
  c.insert(RBA::DCellInstArray.new(u.cell_index, RBA::DTrans.new(RBA::DVector.new(w, 0))))
end
twins_case('deck_nw_pass_twins', NW_B1 / 2)
twins_case('deck_nw_fail_twins', NW_B1 / 2 - 0.3)

# --- RX.LW1
c = LY.create_cell('deck_lw_pass')
pwell_device(c, 0, 1.0, 'VDD', 'VBP', 'X_P', 'd')
c = LY.create_cell('deck_lw_fail')
pwell_device(c, 0, 1.0, 'VDD', 'VBP', 'X_P', 'd', [[L_P, 'A', 'Z']])

# --- RX.BT1
H = SITE['height'].to_f
SW = SITE['width'].to_f
BW = BT['width'].to_f
NAMES = BT.keys.reject { |k| k == 'width' }

def bias_cell(name, sites, cut = nil)
  c = LY.create_cell(name)
  w = sites * SW
  rect(c, 'prBoundary', 0, 0, w, H)
  NAMES.each do |nm|
    BT[nm].each do |y|
      x1 = (cut && cut[0] == nm && cut[1] == y) ? w - cut[2] : w
      rect(c, 'Metal2', 0, y - BW / 2, x1, y + BW / 2)
      text(c, 'Metal2.text', nm, w / 2, y)
    end
  end
  c
end

def place(parent, child, x, y, rot = 0, mirror = false)
  parent.insert(RBA::DCellInstArray.new(child.cell_index, RBA::DTrans.new(rot, mirror, RBA::DVector.new(x, y))))
end

bc = bias_cell('deck_bt_pass', 8)
first = NAMES.first
bias_cell('deck_bt_fail', 8, [first, BT[first].first, 2 * SW])       # cut one site short of the edge
w = 8 * SW
c = LY.create_cell('deck_bt_pass_array')
place(c, bc, 0, 0)                       # R0
place(c, bc, 2 * w, 0, 2, true)           # MY (rot 180 after mirror about x): x in [w, 2w]
place(c, bc, 2 * w, H, 0, true)           # MX: x in [2w, 3w], y in [0, H]
place(c, bc, 0, H)                        # a second row on top (double rows share VSS)
place(c, bc, w, 2 * H, 0, true)
# fail: rows misaligned by one Metal2 pitch (each cell's tracks whole, the abutment broken)
c = LY.create_cell('deck_bt_fail_array')
place(c, bc, 0, 0)
place(c, bc, w, T['metal2_tracks']['pitch'].to_f)

# --- RX.TS1: VBN2-gated over VBN1-gated NMOS in series from VSS
TAIL = D['tail_gate_nets']                # [lower, upper] as the schematic: VBN1 at VSS
GND = D['ground_nets'].first
L_T = R['Gat_a'].to_f
W_T = 0.50
def tail_case(name, bypass)
  c = LY.create_cell(name)
  pts = chain(c, :n, 0, 1.0, W_T, [[L_T, TAIL[0]], [L_T, TAIL[1]]], [GND, nil, 'T'])
  if bypass                                 # upper device shorted: its source (TM) to drain (T)
    # give TM a contact of its own (the strip is SD long) and strap it to T under the gates' pads
    tm = pts[:sd][1]
    m1_wire(c, tm, [tm[0], 1.0 - 0.5]); m1_wire(c, [tm[0], 0.5], [pts[:sd][2][0], 0.5])
    m1_wire(c, [pts[:sd][2][0], 0.5], pts[:sd][2])
  end
  c
end
tail_case('deck_ts_pass', false)
tail_case('deck_ts_fail', true)
SCHEM_TAIL = <<~CDL
  M2 T #{TAIL[1]} TM #{GND} sg13_lv_nmos w=#{W_T}u l=#{L_T}u
  M1 TM #{TAIL[0]} #{GND} #{GND} sg13_lv_nmos w=#{W_T}u l=#{L_T}u
CDL

LY.write($out)
cdl = $out.sub(/\.gds\z/, '') + '.cdl'
File.write(cdl, %w(deck_ts_pass deck_ts_fail).map { |n| ".SUBCKT #{n}\n#{SCHEM_TAIL}.ENDS\n" }.join("\n"))
