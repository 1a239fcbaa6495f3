# ----------------------------------------------------------------------
# dais_inv_1.rb  Split-rail inverter with sequenced halves
# ----------------------------------------------------------------------

raise "root is not given (-rd root=...)" unless $root
raise "out is not given (-rd out=...)"   unless $out

load File.join($root, "tech", "template.rb")
include DaisTemplate

# ----------------------------------------------------------------------
# Device sizes (w, l in um, as in dais_inv_1.cdl; folded fingers)
# ----------------------------------------------------------------------
SIZE = {
  "MNOUTLOW"      => [1.0,  0.13], "MPOUTLOW"      => [0.75, 0.13],
  "MPOUTHIGH"     => [1.5,  0.13], "MNOUTHIGH"     => [1.0,  0.13],
  "MNFUNCTION"    => [2.0,  0.13], "MNDELAYED"     => [2.0,  0.13],
  "MPBIAS"        => [1.0,  0.13], "MPBIASDELAYED" => [1.0,  0.13],
  "MPKEEPLOW"     => [1.0,  0.13], "MNKEEPHIGH"    => [1.0,  0.13],
  "MNLOWFIRST"    => [0.15, 0.13], "MPLOWFIRST"    => [0.15, 0.13],
  "MNLOWSECOND"   => [0.15, 0.4],  "MPLOWSECOND"   => [0.15, 0.4],
  "MPFUNCTION"    => [1.5,  0.13], "MPDELAYED"     => [1.5,  0.13],
  "MNBIAS"        => [1.0,  0.13], "MNBIASDELAYED" => [1.0,  0.13],
  "MNHIGHFIRST"   => [0.15, 0.13], "MPHIGHFIRST"   => [0.15, 0.13],
  "MNHIGHSECOND"  => [0.15, 0.4],  "MPHIGHSECOND"  => [0.15, 0.4],
  "MNSTACK"       => [2.0,  0.13], "MPSTACK"       => [1.5,  0.13],
}

# ----------------------------------------------------------------------
# Cell frame and band plan, in um
# ----------------------------------------------------------------------
WIDTH       = 18 * SITE_WIDTH

BAND1_Y     = 0.48                      # low-half NMOS, pSD.j from the VSS tie
BAND1_TOP   = BAND1_Y + 2.0
TUB_Y       = 3.30                      # two Metal1 levels between band 1 and the tub PMOS
TUB_TOP     = TUB_Y + 1.0
# Magic reads PSD diffusion over a thin nBuLay-and-NWell strip as a
# pnp, so the buried layer starts at the top of the tub PMOS.
NBL_BOTTOM  = TUB_TOP
ISO_Y       = [TUB_TOP + 0.85, NBL_BOTTOM + NMOSI_B].max
ISO_TOP     = ISO_Y + 1.0
NBL_TOP     = ISO_TOP + NMOSI_B
HOLE        = [0.85, NBL_BOTTOM + NMOSI_D, WIDTH - 0.85, ISO_TOP + NMOSI_C]
NWELL_VDDH  = NBL_TOP + NBL_D
BAND4_Y     = NWELL_VDDH + 0.31
BAND4_TOP   = BAND4_Y + 1.5

# Metal1 routing levels (bottom edges)
LOW_1       = 2.64
LOW_2       = 2.98
VDD_LINE    = TUB_TOP + 0.18
AL_POLY     = TUB_TOP + 0.36
DELAYED_LOW = 2.60                      # low_delayed poly bridge under the tub
DELAYED_ISO = ISO_Y - 0.49              # high_delayed poly under the isolated row
JOG         = ISO_TOP + 0.18
LEVEL_B1    = 7.10
LEVEL_B2    = 7.50
LEVEL_AH    = 8.32
LEVEL_A2    = BAND4_Y - 1.35
LEVEL_A     = BAND4_Y - 0.95
SERIES_LOW  = BAND4_Y - 0.32
LEVEL_ARC   = BAND4_Y + 1.10
POLY_BRIDGE = BAND4_Y - 0.31
VIA_Y       = VDD_TRACK_Y - 0.095

# ----------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------
CELL_NAME = "dais_inv_1"
load File.join($root, "tech", "cell.rb")

CONT   = 0.16
M1_W   = 0.16

# Metal1 wire of width M1_W along a centre line
def hwire(x1, x2, y)
  draw("Metal1", x1, y, x2, y + M1_W)
end

def vwire(x, y1, y2)
  draw("Metal1", x - M1_W / 2, y1, x + M1_W / 2, y2)
end

# Contact on poly at (x, y bottom) with its poly pad and Metal1 cover
def poly_contact(x, y)
  draw("Cont",    x - CONT / 2, y, x + CONT / 2, y + CONT)
  draw("GatPoly", x - 0.15, y - 0.07, x + 0.15, y + CONT + 0.07)
  draw("Metal1",  x - CONT / 2 - 0.05, y, x + CONT / 2 + 0.05, y + CONT)
end

# ----------------------------------------------------------------------
# Device chains
# ----------------------------------------------------------------------
# A chain is one Activ strip: diffusions [:d, net, width] and gates
# [:g, device]. Gates are bottom-aligned in their band; a gate narrower
# than a contact pad sits in the middle of a 0.30 um pad, and a taller
# diffusion steps down 0.07 um before a shorter gate.
class Chain
  attr_reader :items, :y

  def initialize(y, x0, spec)
    @y, @items, x = y, [], x0
    spec.each do |kind, name, width|
      width = SIZE[name][1] if kind == :g
      @items << { kind: kind, name: name, x1: x, x2: x + width }
      x += width
    end
  end

  def left;  @items.first[:x1]; end
  def right; @items.last[:x2];  end
  def [](index); @items[index]; end

  def height(item)
    item[:kind] == :g ? [SIZE[item[:name]][0], 0.30].max : item[:height]
  end

  def gate_bottom(item)
    w = SIZE[item[:name]][0]
    w < 0.30 ? @y + (0.30 - w) / 2 : @y
  end
end

def draw_chain(chain, contacts = {})
  items = chain.items
  items.each_with_index do |item, index|
    next unless item[:kind] == :d
    gates = [index > 0 ? items[index - 1] : nil, items[index + 1]]
    item[:height] = gates.compact.map { |gate| chain.height(gate) }.max
  end

  items.each_with_index do |item, index|
    if item[:kind] == :g
      w = SIZE[item[:name]][0]
      bottom = chain.gate_bottom(item)
      draw("Activ",   item[:x1] - 0.07, bottom, item[:x2] + 0.07, bottom + w)
      draw("GatPoly", item[:x1], bottom - 0.18, item[:x2], bottom + w + 0.18)
      item[:poly] = [bottom - 0.18, bottom + w + 0.18]
    else
      left_gate  = index > 0 ? items[index - 1] : nil
      right_gate = items[index + 1]
      x1, x2 = item[:x1], item[:x2]
      x1 += 0.07 if left_gate  && SIZE[left_gate[:name]][0]  < item[:height]
      x2 -= 0.07 if right_gate && SIZE[right_gate[:name]][0] < item[:height]
      draw("Activ", x1, chain.y, x2, chain.y + item[:height])
      item[:activ] = [x1, x2]
    end
  end

  contacts.each do |index, (y1, y2, mode)|
    item = items[index]
    x1, x2 = item[:activ]
    left_gate  = index > 0 ? items[index - 1] : nil
    right_gate = items[index + 1]
    low  = left_gate  ? [item[:x1] + 0.11, x1 + 0.07].max : x1 + 0.07
    high = right_gate ? [item[:x2] - 0.11, x2 - 0.07].min : x2 - 0.07
    mode ||= :center
    cont_x = { left: low, right: high - CONT, center: (low + high - CONT) / 2 }.fetch(mode)
    raise "no room for a contact in #{item[:name]} at x #{item[:x1]}" if high - low < CONT - 1e-6
    top = [y2, item[:height] - 0.07].min
    y = y1
    rows = 0
    while y + CONT <= top + 1e-6
      draw("Cont", cont_x, chain.y + y, cont_x + CONT, chain.y + y + CONT)
      y += 0.34
      rows += 1
    end
    raise "no contact fits #{item[:name]} at x #{item[:x1]}" if rows == 0
    item[:cx] = cont_x + CONT / 2
    item[:m1] = [chain.y + y1 - 0.05, chain.y + y - 0.34 + CONT + 0.05]
    draw("Metal1", cont_x, item[:m1][0], cont_x + CONT, item[:m1][1])
  end
end

def gx(item)
  (item[:x1] + item[:x2]) / 2
end

def poly(item, y1, y2)
  draw("GatPoly", item[:x1], y1, item[:x2], y2)
end

def down(item, y)
  vwire(item[:cx], y, item[:m1][0] + 0.1)
end

def up(item, y)
  vwire(item[:cx], item[:m1][1] - 0.1, y)
end

FULL  = [0.07, 9.9]
LOW   = [0.07, 0.57]


def same_column(upper, lower)
  raise "#{upper[:name]} is not over #{lower[:name]}" unless (upper[:x1] - lower[:x1]).abs < 1e-6
end

# ----------------------------------------------------------------------
# Band 1: low-half NMOS in the substrate
# ----------------------------------------------------------------------
# low_series lies between MNFUNCTION and MNDELAYED, under three tub
# items, so it is wide enough for the tub chain above it.
B1A = Chain.new(BAND1_Y, 0.345, [
  [:d, "Y", 0.50], [:g, "MNSTACK"], [:d, "node_b", 0.60], [:g, "MNFUNCTION"],
  [:d, "low_series", 1.40], [:g, "MNDELAYED"], [:d, "VSS", 0.93], [:g, "MNLOWSECOND"],
  [:d, "low_delayed", 0.37]])

B1C = Chain.new(BAND1_Y, B1A.right + 0.21, [
  [:d, "low_inverted", 0.50], [:g, "MNLOWFIRST"], [:d, "VSS", 0.41], [:g, "MNOUTLOW"],
  [:d, "YL", 0.34]])

draw_chain(B1A, { 0 => FULL + [:left], 2 => FULL + [:right], 4 => FULL + [:right], 6 => FULL, 8 => FULL })
draw_chain(B1C, { 0 => FULL + [:left], 2 => FULL, 4 => FULL })

# ----------------------------------------------------------------------
# Bias tub: low-half PMOS in the VDD NWell ring
# ----------------------------------------------------------------------
TUBA = Chain.new(TUB_Y, B1A[3][:x1] - 0.40, [
  [:d, "node_b", 0.40], [:g, "MPBIAS"], [:d, "VDD", 0.38], [:g, "MPBIAS"],
  [:d, "node_b", 0.38], [:g, "MPBIASDELAYED"], [:d, "VDD", 0.38], [:g, "MPKEEPLOW"],
  [:d, "low_series", 0.34]])
TUBC = Chain.new(TUB_Y, B1A[7][:x1] - 0.37, [
  [:d, "VDD", 0.37], [:g, "MPLOWSECOND"], [:d, "low_delayed", 0.37]])
TUBB = Chain.new(TUB_Y, B1C.left, [
  [:d, "low_inverted", 0.50], [:g, "MPLOWFIRST"], [:d, "VDD", 0.41], [:g, "MPOUTLOW"],
  [:d, "YL", 0.38], [:g, "MPOUTLOW"], [:d, "VDD", 0.34]])

[[TUBA[1], B1A[3]], [TUBA[7], B1A[5]], [TUBC[1], B1A[7]]].each { |p, n| same_column(p, n) }
raise "tub chains overlap" if TUBC.left < TUBA.right + 0.21 - 1e-6

draw_chain(TUBA, { 0 => FULL + [:right], 2 => FULL, 4 => FULL, 6 => FULL, 8 => FULL })
draw_chain(TUBC, { 0 => FULL, 2 => FULL })
draw_chain(TUBB, { 0 => FULL + [:left], 2 => FULL, 4 => FULL, 6 => FULL })

# ----------------------------------------------------------------------
# Band 4: high-half PMOS in the VDDH NWell
# ----------------------------------------------------------------------
# The pull-up chain ends in high_series on both sides and keeps it in
# the middle, so the keeper drain below reaches it without crossing
# node_a, high_delayed or AH in Metal1.
STACK = Chain.new(BAND4_Y, 0.345, [
  [:d, "Y", 0.34], [:g, "MPSTACK"], [:d, "node_a", 0.38], [:g, "MPSTACK"], [:d, "Y", 0.34]])
PULL = Chain.new(BAND4_Y, 2.06, [
  [:d, "high_series", 0.34], [:g, "MPFUNCTION"], [:d, "node_a", 0.38], [:g, "MPFUNCTION"],
  [:d, "high_series", 0.38], [:g, "MPDELAYED"], [:d, "VDDH", 0.41], [:g, "MPDELAYED"],
  [:d, "high_series", 0.34]])
SECOND = Chain.new(BAND4_Y, PULL.right + 0.21, [
  [:d, "VDDH", 0.37], [:g, "MPHIGHSECOND"], [:d, "high_delayed", 0.40]])
HIGHP = Chain.new(BAND4_Y, SECOND.right + 0.21, [
  [:d, "high_inverted", 0.37], [:g, "MPHIGHFIRST"], [:d, "VDDH", 0.41], [:g, "MPOUTHIGH"],
  [:d, "YH", 0.34]])

draw_chain(STACK,  { 0 => FULL, 2 => LOW, 4 => FULL })
draw_chain(PULL,   { 0 => FULL, 2 => LOW, 4 => FULL, 6 => FULL, 8 => FULL })
draw_chain(SECOND, { 0 => FULL, 2 => FULL })
draw_chain(HIGHP,  { 0 => FULL, 2 => FULL, 4 => FULL })

# ----------------------------------------------------------------------
# Isolated PWell: high-half NMOS
# ----------------------------------------------------------------------
BIASN = Chain.new(ISO_Y, PULL[1][:x1] - 0.34, [
  [:d, "VDD", 0.34], [:g, "MNBIAS"], [:d, "node_a", 0.38], [:g, "MNBIASDELAYED"],
  [:d, "VDD", 0.38], [:g, "MNKEEPHIGH"], [:d, "high_series", 0.34]])
SECONDN = Chain.new(ISO_Y, SECOND.left, [
  [:d, "VDD", 0.37], [:g, "MNHIGHSECOND"], [:d, "high_delayed", 0.40]])
HIGHN = Chain.new(ISO_Y, HIGHP.left, [
  [:d, "high_inverted", 0.37], [:g, "MNHIGHFIRST"], [:d, "VDD", 0.41], [:g, "MNOUTHIGH"],
  [:d, "YH", 0.34]])

[[PULL[1], BIASN[1]], [SECOND[1], SECONDN[1]], [HIGHP[1], HIGHN[1]], [HIGHP[3], HIGHN[3]]].each do |p, n|
  same_column(p, n)
end
raise "MPDELAYED poly too close to the keeper" if PULL[7][:x1] < BIASN.right + 0.07 - 1e-6
raise "isolated Activ beyond the nBuLay enclosure" if HIGHN.right > WIDTH - NMOSI_B + 1e-6

draw_chain(BIASN,   { 0 => FULL, 2 => FULL, 4 => FULL, 6 => FULL })
draw_chain(SECONDN, { 0 => FULL, 2 => FULL })
draw_chain(HIGHN,   { 0 => FULL, 2 => FULL, 4 => FULL })

# isolated PWell tie beside the MNBIAS source
PTAP = [BIASN.left - 0.21 - 0.30, BIASN.left - 0.21]
raise "PWell tie beyond the nBuLay enclosure" if PTAP[0] < NMOSI_B - 1e-6
draw("Activ", PTAP[0], ISO_Y, PTAP[1], ISO_TOP)
draw("pSD",   PTAP[0] - 0.03, ISO_Y - 0.03, PTAP[1] + 0.03, ISO_TOP + 0.03)
PTAP_X = (PTAP[0] + PTAP[1]) / 2
[0.07, 0.41, 0.75].each { |y| draw("Cont", PTAP_X - 0.08, ISO_Y + y, PTAP_X + 0.08, ISO_Y + y + CONT) }
vwire(PTAP_X, VDD_LINE, ISO_Y + 0.96)

# ----------------------------------------------------------------------
# Ties under the rails and in the tub
# ----------------------------------------------------------------------
def tie_row(y)
  draw("Activ", 0.24, y - 0.15, WIDTH - 0.24, y + 0.15)
  # Contacts sit on the site grid, so rows flipped about the rail and
  # mirrored neighbours put theirs on exactly the same squares.
  (1...(WIDTH / SITE_WIDTH).round).each do |site|
    x = site * SITE_WIDTH
    draw("Cont", x - CONT / 2, y - 0.08, x + CONT / 2, y + 0.08)
  end
end

tie_row(VSS_RAIL_Y)
draw("pSD", 0.165, -0.18, WIDTH - 0.165, 0.18)
tie_row(VDDH_RAIL_Y)

NTAP = [TUBB.right + 0.45, TUBB.right + 0.75]
draw("Activ", NTAP[0], TUB_Y, NTAP[1], TUB_TOP)
NTAP_X = (NTAP[0] + NTAP[1]) / 2
[0.07, 0.41, 0.75].each { |y| draw("Cont", NTAP_X - 0.08, TUB_Y + y, NTAP_X + 0.08, TUB_Y + y + CONT) }
vwire(NTAP_X, TUB_Y + 0.02, VDD_LINE + M1_W)

# ----------------------------------------------------------------------
# Wells and implants
# ----------------------------------------------------------------------
draw("NWell",  0.0, NWELL_VDDH, WIDTH, VDDH_RAIL_Y + 0.39)
draw("pSD",    STACK.left - 0.18, BAND4_Y - 0.30, HIGHP.right + 0.18, BAND4_TOP + 0.30)
draw("pSD",    TUBA.left - 0.18,  TUB_Y - 0.30,   TUBB.right + 0.18, TUB_TOP + 0.30)
draw("nBuLay", 0.0, NBL_BOTTOM, WIDTH, NBL_TOP)

tub  = RBA::Region.new(RBA::DBox.new(0.0, BAND1_TOP + 0.31, WIDTH, NBL_TOP).to_itype(DBU))
hole = RBA::Region.new(RBA::DBox.new(*HOLE).to_itype(DBU))
TOP.shapes(LAYER["NWell"]).insert(tub - hole)

# ----------------------------------------------------------------------
# Frame, rails and the VDD track
# ----------------------------------------------------------------------
draw("prBoundary", 0.0, 0.0, WIDTH, CELL_HEIGHT)
port("Metal1", "VSS",  0.0, VSS_RAIL_Y - RAIL_WIDTH / 2,  WIDTH, VSS_RAIL_Y + RAIL_WIDTH / 2)
port("Metal1", "VDDH", 0.0, VDDH_RAIL_Y - RAIL_WIDTH / 2, WIDTH, VDDH_RAIL_Y + RAIL_WIDTH / 2)
port("Metal2", "VDD",  0.0, VDD_TRACK_Y - VDD_TRACK_WIDTH / 2, WIDTH, VDD_TRACK_Y + VDD_TRACK_WIDTH / 2)

def via1(x)
  draw("Via1",   x - 0.095, VIA_Y, x + 0.095, VIA_Y + 0.19)
  draw("Metal1", x - 0.105, VIA_Y - 0.05, x + 0.105, VIA_Y + 0.24)
end

# ----------------------------------------------------------------------
# Low half wiring
# ----------------------------------------------------------------------
# VSS sources to the rail
[B1A[6], B1C[2]].each { |item| down(item, 0.0) }

# node_b: band 1 drain straight up to the first tub drain, the second
# tub drain down to it on the first level
raise "node_b column is not under the tub" unless (B1A[2][:cx] - TUBA[0][:cx]).abs < 1e-6
vwire(B1A[2][:cx], B1A[2][:m1][1] - 0.1, TUBA[0][:m1][0] + 0.1)
down(TUBA[4], LOW_1)
hwire(B1A[2][:cx] - 0.08, TUBA[4][:cx] + 0.08, LOW_1)

# low_series: band 1 node up to the second level, across to the MPKEEPLOW drain
up(B1A[4], LOW_2 + M1_W)
hwire(B1A[4][:cx] - 0.08, TUBA[8][:cx] + 0.08, LOW_2)
down(TUBA[8], LOW_2)

# MNSTACK gate up beside the tub to the VDD line
stack_x = gx(B1A[1]) - 0.025
poly(B1A[1], B1A[1][:poly][1] - 0.1, VDD_LINE)
poly_contact(stack_x, VDD_LINE)

# shared gates of band 1 and the tub
[[B1A[3], TUBA[1]], [B1A[5], TUBA[7]], [B1A[7], TUBC[1]],
 [B1C[1], TUBB[1]], [B1C[3], TUBB[3]]].each do |n, p|
  poly(n, n[:poly][1] - 0.1, p[:poly][0] + 0.1)
end

# low_delayed: MPBIASDELAYED joined to the MNDELAYED gate under the tub,
# flag contact on the first level, drains joined by a straight strap
poly(TUBA[5], DELAYED_LOW, TUBA[5][:poly][0] + 0.1)
draw("GatPoly", TUBA[5][:x1], DELAYED_LOW, B1A[5][:x2], DELAYED_LOW + 0.13)
raise "low_delayed column is not under the tub" unless (B1A[8][:cx] - TUBC[2][:cx]).abs < 1e-6
up(B1A[8], TUBC[2][:m1][0] + 0.1)
flag_x = B1A[5][:x2] + 0.15
draw("GatPoly", B1A[5][:x2] - 0.01, LOW_1 - 0.07, flag_x + 0.15, LOW_1 + CONT + 0.07)
poly_contact(flag_x, LOW_1)
hwire(flag_x - 0.13, B1A[8][:cx] + 0.08, LOW_1)

# low_inverted strap, and the poly stub from the MNLOWSECOND gate under the low_delayed strap
up(B1C[0], TUBB[0][:m1][0] + 0.1)
draw("GatPoly", B1A[7][:x2] - 0.01, LOW_1 - 0.07, B1C[0][:cx] + 0.15, LOW_1 + CONT + 0.07)
poly_contact(B1C[0][:cx], LOW_1)

# YL strap and pin
up(B1C[4], TUBB[4][:m1][0] + 0.1)
port("Metal1", "YL", B1C[4][:cx] - 0.08, BAND1_TOP, B1C[4][:cx] + 0.08, TUB_Y)

# AL: gates joined by poly above the tub, pin in the low channel
[TUBA[1], TUBA[3], TUBB[1], TUBB[3], TUBB[5]].each { |item| poly(item, item[:poly][1] - 0.1, AL_POLY + 0.13) }
draw("GatPoly", TUBA[1][:x1], AL_POLY, TUBB[5][:x2], AL_POLY + 0.13)
al_x = (B1C[1][:x2] + B1C[3][:x1]) / 2
al_grid = (al_x / PIN_GRID_X).round * PIN_GRID_X
draw("GatPoly", B1C[1][:x1], LOW_1 - 0.07, B1C[3][:x2], LOW_1 + CONT + 0.07)
draw("Cont", al_x - 0.08, LOW_1, al_x + 0.08, LOW_1 + CONT)
port("Metal1", "AL", [al_x - 0.10, al_grid - 0.08].min, LOW_1 - 0.05,
     [al_x + 0.10, al_grid + 0.08].max, 3.08)

# VDD sources and the tub tie to the VDD line
[TUBA[2], TUBA[6], TUBC[0], TUBB[2], TUBB[6]].each { |item| up(item, VDD_LINE + M1_W) }
hwire(stack_x - 0.13, [HIGHN[2][:cx], NTAP_X].max + 0.08, VDD_LINE)

# ----------------------------------------------------------------------
# High half wiring
# ----------------------------------------------------------------------
# VDD sources of the isolated NMOS to the track, three of them also to the VDD line
[BIASN[0], BIASN[4], SECONDN[0], HIGHN[2]].each do |item|
  vwire(item[:cx], item[:m1][0], VIA_Y + 0.24)
  via1(item[:cx])
end
[BIASN[0], SECONDN[0], HIGHN[2]].each { |item| down(item, VDD_LINE) }
via1(PTAP_X)

# VDDH sources to the rail
[PULL[6], SECOND[0], HIGHP[2]].each { |item| up(item, VDDH_RAIL_Y) }

# Y: the two stack drains joined over the band, then down to MNSTACK
[STACK[0], STACK[4]].each { |item| up(item, LEVEL_ARC + M1_W) }
hwire(STACK[0][:cx] - 0.08, STACK[4][:cx] + 0.08, LEVEL_ARC)
vwire(STACK[0][:cx], B1A[0][:m1][1] - 0.1, STACK[0][:m1][0] + 0.1)

# MPSTACK gates joined under the band, tied to the VDD track
draw("GatPoly", STACK[1][:x1], POLY_BRIDGE, STACK[3][:x2], BAND4_Y - 0.17)
poly(STACK[3], VIA_Y - 0.05, POLY_BRIDGE + 0.05)
poly_contact(gx(STACK[3]), VIA_Y + 0.015)
via1(gx(STACK[3]))
draw("Metal1", gx(STACK[3]) - 0.14, VIA_Y - 0.10, gx(STACK[3]) + 0.14, VIA_Y + 0.30)

# high_series: outer node over the band, inner pair under it, then
# down to the MNKEEPHIGH drain with a jog above the isolated row
[PULL[0], PULL[4]].each { |item| up(item, LEVEL_ARC + M1_W) }
hwire(PULL[0][:cx] - 0.08, PULL[4][:cx] + 0.08, LEVEL_ARC)
[PULL[4], PULL[8]].each { |item| down(item, SERIES_LOW) }
hwire(PULL[4][:cx] - 0.08, PULL[8][:cx] + 0.08, SERIES_LOW)
vwire(PULL[4][:cx], JOG, SERIES_LOW + M1_W)
hwire(PULL[4][:cx] - 0.08, BIASN[6][:cx] + 0.08, JOG)
up(BIASN[6], JOG + M1_W)

# node_a: stack node to the pull-up node on level A, straight down to MNBIAS
raise "node_a column is not over the isolated row" unless (PULL[2][:cx] - BIASN[2][:cx]).abs < 1e-6
down(STACK[2], LEVEL_A)
hwire(STACK[2][:cx] - 0.08, PULL[2][:cx] + 0.08, LEVEL_A)
vwire(PULL[2][:cx], BIASN[2][:m1][1] - 0.1, PULL[2][:m1][0] + 0.1)

# AH: MPFUNCTION pair joined under the band, first finger shared with
# MNBIAS, second one under the high_series column to the pin contact
ah_x = PULL[7][:x1] - 0.34
draw("GatPoly", PULL[1][:x1], POLY_BRIDGE, PULL[3][:x2], BAND4_Y - 0.17)
poly(PULL[1], BIASN[1][:poly][1] - 0.1, POLY_BRIDGE + 0.05)
poly(PULL[3], LEVEL_AH - 0.07, POLY_BRIDGE + 0.05)
draw("GatPoly", PULL[3][:x1], LEVEL_AH - 0.07, ah_x, LEVEL_AH + CONT + 0.07)
poly_contact(ah_x, LEVEL_AH)

# high_delayed: MPDELAYED pair joined under the band; the second finger
# runs past the keeper to a poly line under the isolated row that
# reaches the MNBIASDELAYED and MNKEEPHIGH gates
draw("GatPoly", PULL[5][:x1], POLY_BRIDGE, PULL[7][:x2], BAND4_Y - 0.17)
poly(PULL[7], DELAYED_ISO, POLY_BRIDGE + 0.05)
draw("GatPoly", BIASN[3][:x1], DELAYED_ISO, PULL[7][:x2], DELAYED_ISO + 0.13)
[BIASN[3], BIASN[5]].each { |item| poly(item, DELAYED_ISO, item[:poly][0] + 0.1) }
poly_contact(gx(PULL[7]), LEVEL_A2)
down(SECOND[2], LEVEL_A2)
hwire(gx(PULL[7]) - 0.13, SECOND[2][:cx] + 0.08, LEVEL_A2)
poly_contact(gx(PULL[7]), LEVEL_B1)
up(SECONDN[2], LEVEL_B1 + M1_W)
hwire(gx(PULL[7]) - 0.13, SECONDN[2][:cx] + 0.08, LEVEL_B1)

# high_inverted: second stage gate shared; the band 4 drain reaches it
# by a poly stub under the high_delayed column, the isolated drain on B2
poly(SECOND[1], SECONDN[1][:poly][1] - 0.1, SECOND[1][:poly][0] + 0.1)
stub_x = HIGHP[1][:x1] - 0.335
draw("GatPoly", SECOND[1][:x2] - 0.01, LEVEL_A - 0.07, stub_x, LEVEL_A + CONT + 0.07)
poly_contact(stub_x, LEVEL_A)
down(HIGHP[0], LEVEL_A)
hwire(stub_x - 0.13, HIGHP[0][:cx] + 0.08, LEVEL_A)
poly_contact(gx(SECOND[1]), LEVEL_B2)
up(HIGHN[0], LEVEL_B2 + M1_W)
hwire(gx(SECOND[1]) - 0.13, HIGHN[0][:cx] + 0.08, LEVEL_B2)

# AH: first stage and output gates shared and joined under the band
poly(HIGHP[1], HIGHN[1][:poly][1] - 0.1, HIGHP[1][:poly][0] + 0.1)
poly(HIGHP[3], HIGHN[3][:poly][1] - 0.1, HIGHP[3][:poly][0] + 0.1)
draw("GatPoly", HIGHP[1][:x1], POLY_BRIDGE, HIGHP[3][:x2], POLY_BRIDGE + 0.13)
poly_contact(gx(HIGHP[1]), LEVEL_AH)
port("Metal1", "AH", ah_x - 0.13, LEVEL_AH, gx(HIGHP[1]) + 0.13, LEVEL_AH + M1_W)

# YH strap and pin
vwire(HIGHP[4][:cx], HIGHN[4][:m1][1] - 0.1, HIGHP[4][:m1][0] + 0.1)
port("Metal1", "YH", HIGHP[4][:cx] - 0.08, 7.90, HIGHP[4][:cx] + 0.40, 8.06)

# Y pin on the stack drain line
port("Metal1", "Y", STACK[0][:cx] - 0.08, 7.56, STACK[0][:cx] + 0.08, 8.82)

LAYOUT.write($out)
