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
# Cell frame and own wiring levels, in um
# ----------------------------------------------------------------------
WIDTH       = 18 * SITE_WIDTH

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

CELL_NAME = "dais_inv_1"
load File.join($root, "tech", "cell.rb")

# ----------------------------------------------------------------------
# Frame, rails, rail ties and wells
# ----------------------------------------------------------------------
draw_plan(WIDTH)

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

draw_chain(BIASN,   { 0 => FULL, 2 => FULL, 4 => FULL, 6 => FULL })
draw_chain(SECONDN, { 0 => FULL, 2 => FULL })
draw_chain(HIGHN,   { 0 => FULL, 2 => FULL, 4 => FULL })

# isolated PWell tie beside the MNBIAS source
PTAP_X = draw_iso_tie(BIASN.left - 0.21 - TIE_WIDTH)
check_isolated_row(PTAP_X - TIE_WIDTH / 2, HIGHN.right, WIDTH)

# ----------------------------------------------------------------------
# Tub tie and implants
# ----------------------------------------------------------------------
NTAP_X = draw_tub_tie(TUBB.right + 0.45)

draw_p_implant(STACK.left, HIGHP.right, BAND4_Y, BAND4_TOP)
draw_p_implant(TUBA.left,  TUBB.right,  TUB_Y,   TUB_TOP)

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
[TUBA[1], TUBA[3], TUBB[1], TUBB[3], TUBB[5]].each { |item| poly(item, item[:poly][1] - 0.1, TUB_POLY + 0.13) }
draw("GatPoly", TUBA[1][:x1], TUB_POLY, TUBB[5][:x2], TUB_POLY + 0.13)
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

# VDDH sources to the rail
[PULL[6], SECOND[0], HIGHP[2]].each { |item| up(item, VDDH_RAIL_Y) }

# Y: the two stack drains joined over the band, then down to MNSTACK
[STACK[0], STACK[4]].each { |item| up(item, LEVEL_ARC + M1_W) }
hwire(STACK[0][:cx] - 0.08, STACK[4][:cx] + 0.08, LEVEL_ARC)
vwire(STACK[0][:cx], B1A[0][:m1][1] - 0.1, STACK[0][:m1][0] + 0.1)

# MPSTACK gates joined under the band, tied to the VDD track
draw("GatPoly", STACK[1][:x1], BAND4_POLY, STACK[3][:x2], BAND4_Y - 0.17)
poly(STACK[3], VIA_Y - 0.05, BAND4_POLY + 0.05)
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
draw("GatPoly", PULL[1][:x1], BAND4_POLY, PULL[3][:x2], BAND4_Y - 0.17)
poly(PULL[1], BIASN[1][:poly][1] - 0.1, BAND4_POLY + 0.05)
poly(PULL[3], LEVEL_AH - 0.07, BAND4_POLY + 0.05)
draw("GatPoly", PULL[3][:x1], LEVEL_AH - 0.07, ah_x, LEVEL_AH + CONT + 0.07)
poly_contact(ah_x, LEVEL_AH)

# high_delayed: MPDELAYED pair joined under the band; the second finger
# runs past the keeper to a poly line under the isolated row that
# reaches the MNBIASDELAYED and MNKEEPHIGH gates
draw("GatPoly", PULL[5][:x1], BAND4_POLY, PULL[7][:x2], BAND4_Y - 0.17)
poly(PULL[7], DELAYED_ISO, BAND4_POLY + 0.05)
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
draw("GatPoly", HIGHP[1][:x1], BAND4_POLY, HIGHP[3][:x2], BAND4_POLY + 0.13)
poly_contact(gx(HIGHP[1]), LEVEL_AH)
port("Metal1", "AH", ah_x - 0.13, LEVEL_AH, gx(HIGHP[1]) + 0.13, LEVEL_AH + M1_W)

# YH strap and pin
vwire(HIGHP[4][:cx], HIGHN[4][:m1][1] - 0.1, HIGHP[4][:m1][0] + 0.1)
port("Metal1", "YH", HIGHP[4][:cx] - 0.08, 7.90, HIGHP[4][:cx] + 0.40, 8.06)

# Y pin on the stack drain line
port("Metal1", "Y", STACK[0][:cx] - 0.08, 7.56, STACK[0][:cx] + 0.08, 8.82)

LAYOUT.write($out)
