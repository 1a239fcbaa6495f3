# ----------------------------------------------------------------------
# dais_nand2_1.rb  Layout of the tolerant two-input NAND
# ----------------------------------------------------------------------

raise "root is not given (-rd root=...)" unless $root
raise "out is not given (-rd out=...)"   unless $out

load File.join($root, "tech", "template.rb")
include DaisTemplate

# ----------------------------------------------------------------------
# Device sizes (w and l per finger in um, as in dais_nand2_1.cdl)
# ----------------------------------------------------------------------
SIZE = {
  "MNLOWAND"         => [0.3,  0.13], "MPLOWAND"         => [0.45, 0.13],
  "MNOUTLOW"         => [1.0,  0.13], "MPOUTLOW"         => [0.75, 0.13],
  "MPHIGHAND"        => [0.45, 0.13], "MNHIGHAND"        => [0.3,  0.13],
  "MPOUTHIGH"        => [1.5,  0.13], "MNOUTHIGH"        => [1.0,  0.13],
  "MNFUNCTIONA"      => [1.0,  0.13], "MNFUNCTIONB"      => [1.0,  0.13],
  "MNDELAYED"        => [2.0,  0.13], "MPBIASA"          => [0.75, 0.13],
  "MPBIASB"          => [0.75, 0.13], "MPKEEPLOW"        => [1.0,  0.13],
  "MPKEEPLOWMIDDLE"  => [1.0,  0.13], "MPHOLDLOWMIDDLE"  => [1.0,  0.13],
  "MPWINDOWINVERTED" => [1.0,  0.13], "MPWINDOWDELAYED"  => [1.0,  0.13],
  "MNLOWFIRSTA"      => [0.15, 0.13], "MNLOWFIRSTB"      => [0.15, 0.13],
  "MPLOWFIRSTA"      => [0.6,  0.13], "MPLOWFIRSTB"      => [0.6,  0.13],
  "MPHOLDLOWFIRST"   => [0.3,  0.13], "MNLOWSECOND"      => [0.8,  0.13],
  "MPLOWSECOND"      => [0.15, 0.4],
  "MPFUNCTIONA"      => [1.0,  0.13], "MPFUNCTIONB"      => [1.0,  0.13],
  "MPDELAYED"        => [1.5,  0.13], "MNBIAS"           => [1.0,  0.13],
  "MNBIASDELAYED"    => [1.0,  0.13], "MNKEEPHIGH"       => [1.0,  0.13],
  "MPHIGHFIRSTA"     => [0.15, 0.13], "MPHIGHFIRSTB"     => [0.15, 0.13],
  "MNHIGHFIRSTA"     => [0.15, 0.13], "MNHIGHFIRSTB"     => [0.15, 0.13],
  "MPHOLDHIGHFIRST"  => [0.15, 0.13], "MNHIGHSECOND"     => [0.15, 0.4],
  "MPHIGHSECOND"     => [0.5,  0.13],
  "MNSTACK"          => [2.0,  0.13], "MPSTACK"          => [1.0,  0.13],
}

# ----------------------------------------------------------------------
# Cell frame and own wiring levels, in um
# ----------------------------------------------------------------------
WIDTH         = 30 * SITE_WIDTH

# Metal1 between band 1 and the tub, bottom edges
SERIES_LEVEL  = 1.62                    # low_series and low_first_middle
MIDDLE_LEVEL  = 1.96                    # low_middle
STRAP_LEVEL   = 2.30                    # BL, low_inverted and low_and
NODE_B_LEVEL  = LOW_1
AL_LEVEL      = LOW_2

# GatPoly between band 1 and the tub
HOLD_POLY     = 2.60                    # MPHOLDLOWMIDDLE pair
WINDOW_POLY   = 2.81                    # MPWINDOWINVERTED pair

# Over the tub: two GatPoly lines and two Metal1 lines above the VDD line
DELAYED_POLY  = TUB_POLY                # low_delayed
INVERTED_POLY = TUB_POLY + 0.31         # low_inverted
BL_LINE       = VDD_LINE + 0.34
AL_LINE       = VDD_LINE + 0.68         # isolated gates stay 0.33 um clear of its contacts
VDD_SPINE_X   = 1.05                    # VDD line to the VDD track

# Between the isolated row and band 4, bottom edges
JOG_LEVEL     = ISO_TOP + 0.14          # high_first_middle
LOW_CONTACT   = 7.02                    # isolated gates and high_inverted
DELAYED_LEVEL = 7.43                    # high_delayed
AND_LEVEL     = 7.92                    # high_and
INVERTED_LEVEL = 8.41                  # high_inverted to band 4
AH_LEVEL      = 8.90
BH_LEVEL      = 9.39
UPPER_LEVEL   = 9.80                    # node_a and high_inverted
SERIES_LOW    = BAND4_Y - 0.32
ARC_LEVEL     = BAND4_Y + 1.10
TOP_POLY      = BAND4_TOP + 0.18        # high_delayed over band 4

CELL_NAME = "dais_nand2_1"
load File.join($root, "tech", "cell.rb")

# ----------------------------------------------------------------------
# Frame, rails, rail ties and wells
# ----------------------------------------------------------------------
draw_plan(WIDTH)

# ----------------------------------------------------------------------
# Band 1: low-half NMOS in the substrate
# ----------------------------------------------------------------------
# The function chain ends in low_series, and MNDELAYED stands apart
# under MPKEEPLOWMIDDLE, so low_middle and low_series run to the tub
# under the window holder on their own levels.
FUNCTION = Chain.new(BAND1_Y, 0.345, [
  [:d, "Y", 0.50], [:g, "MNSTACK"], [:d, "node_b", 0.60], [:g, "MNFUNCTIONA"],
  [:d, "low_middle", 0.38], [:g, "MNFUNCTIONB"], [:d, "low_series", 0.34]])

draw_chain(FUNCTION, { 0 => FULL + [:left], 2 => FULL + [:right], 4 => FULL, 6 => FULL })

# ----------------------------------------------------------------------
# Bias tub: low-half PMOS in the VDD NWell ring
# ----------------------------------------------------------------------
# The window holder keeps node_b in its middle and low_window on both
# sides of it, so low_window is strapped over the row and node_b leaves
# below. Both low_middle drains of the keeper chain come down to one level.
BIAS = Chain.new(TUB_Y, FUNCTION[3][:x1] - 0.40, [
  [:d, "node_b", 0.40], [:g, "MPBIASA"], [:d, "VDD", 0.38], [:g, "MPBIASB"],
  [:d, "node_b", 0.34]])
WINDOW = Chain.new(TUB_Y, BIAS.right + 0.21, [
  [:d, "VDD", 0.34], [:g, "MPWINDOWINVERTED"], [:d, "low_window", 0.38],
  [:g, "MPWINDOWDELAYED"], [:d, "node_b", 0.38], [:g, "MPWINDOWDELAYED"],
  [:d, "low_window", 0.38], [:g, "MPWINDOWINVERTED"], [:d, "VDD", 0.34]])
KEEP = Chain.new(TUB_Y, WINDOW.right + 0.21, [
  [:d, "low_middle", 0.34], [:g, "MPHOLDLOWMIDDLE"], [:d, "VDD", 0.38],
  [:g, "MPHOLDLOWMIDDLE"], [:d, "low_middle", 0.38], [:g, "MPKEEPLOWMIDDLE"],
  [:d, "VDD", 0.38], [:g, "MPKEEPLOW"], [:d, "low_series", 0.34]])
DELAY = Chain.new(TUB_Y, KEEP.right + 0.21, [
  [:d, "low_delayed", 0.37], [:g, "MPLOWSECOND"], [:d, "VDD", 0.41], [:g, "MPLOWAND"],
  [:d, "low_and", 0.34]])
OUTLOW = Chain.new(TUB_Y, DELAY.right + 0.21, [
  [:d, "VDD", 0.34], [:g, "MPOUTLOW"], [:d, "YL", 0.38], [:g, "MPOUTLOW"], [:d, "VDD", 0.34]])

# low_inverted comes down from the line over the tub between OUTLOW and FIRST
FEED_X = OUTLOW.right + 0.07
FIRST = Chain.new(TUB_Y, FEED_X + 0.20, [
  [:d, "VDD", 0.34], [:g, "MPLOWFIRSTA"], [:d, "low_inverted", 0.60], [:g, "MPLOWFIRSTB"],
  [:d, "VDD", 0.41], [:g, "MPHOLDLOWFIRST"], [:d, "low_first_middle", 0.34]])

draw_chain(BIAS,   { 0 => FULL + [:right], 2 => FULL, 4 => FULL })
draw_chain(WINDOW, { 0 => FULL, 2 => [0.75, 0.91], 4 => [0.07, 0.57], 6 => [0.75, 0.91], 8 => FULL })
draw_chain(KEEP,   { 0 => FULL, 2 => FULL, 4 => FULL, 6 => FULL, 8 => FULL })
draw_chain(DELAY,  { 0 => FULL, 2 => FULL, 4 => FULL })
draw_chain(OUTLOW, { 0 => FULL, 2 => FULL, 4 => FULL })
draw_chain(FIRST,  { 0 => FULL, 2 => FULL + [:right], 4 => FULL, 6 => FULL })

# ----------------------------------------------------------------------
# Band 1 under the keeper and logic chains
# ----------------------------------------------------------------------
DELAYN = Chain.new(BAND1_Y, KEEP[4][:x1], [
  [:d, "low_series", 0.38], [:g, "MNDELAYED"], [:d, "VSS", 0.34]])
SECONDN = Chain.new(BAND1_Y, DELAY.left, [
  [:d, "low_delayed", 0.37], [:g, "MNLOWSECOND"], [:d, "VSS", 0.68], [:g, "MNLOWAND"],
  [:d, "low_and", 0.34]])
OUTLOWN = Chain.new(BAND1_Y, OUTLOW.left, [
  [:d, "VSS", 0.34], [:g, "MNOUTLOW"], [:d, "YL", 0.34]])
FIRSTN = Chain.new(BAND1_Y, FIRST[1][:x1] - 0.37, [
  [:d, "low_inverted", 0.37], [:g, "MNLOWFIRSTA"], [:d, "low_first_middle", 0.60],
  [:g, "MNLOWFIRSTB"], [:d, "VSS", 0.37]])

[[BIAS[1], FUNCTION[3]], [BIAS[3], FUNCTION[5]], [KEEP[5], DELAYN[1]], [DELAY[1], SECONDN[1]],
 [DELAY[3], SECONDN[3]], [OUTLOW[1], OUTLOWN[1]], [FIRST[1], FIRSTN[1]], [FIRST[3], FIRSTN[3]]].each do |p, n|
  same_column(p, n)
end

draw_chain(DELAYN,  { 0 => [0.07, 1.30], 2 => [0.07, 0.91] })
draw_chain(SECONDN, { 0 => FULL, 2 => FULL, 4 => FULL })
draw_chain(OUTLOWN, { 0 => FULL, 2 => FULL })
draw_chain(FIRSTN,  { 0 => FULL, 2 => FULL, 4 => FULL })

# ----------------------------------------------------------------------
# Tub tie and implant
# ----------------------------------------------------------------------
NTAP_X = draw_tub_tie(FIRST.right + 0.45)
raise "tub tie too close to the right edge" if NTAP_X + TIE_WIDTH / 2 > WIDTH - TIE_NWELL_ENCLOSURE + 1e-6

draw_p_implant(BIAS.left, FIRST.right, TUB_Y, TUB_TOP)

# ----------------------------------------------------------------------
# Low half wiring
# ----------------------------------------------------------------------
# VSS sources to the rail
[DELAYN[2], SECONDN[2], OUTLOWN[0], FIRSTN[4]].each { |item| down(item, 0.0) }

# MNSTACK gate up beside the tub to the VDD line
stack_x = gx(FUNCTION[1]) - 0.025
poly(FUNCTION[1], FUNCTION[1][:poly][1] - 0.1, VDD_LINE)
poly_contact(stack_x, VDD_LINE)

# shared gates of band 1 and the tub
[[FUNCTION[3], BIAS[1]], [FUNCTION[5], BIAS[3]], [DELAYN[1], KEEP[5]], [SECONDN[1], DELAY[1]],
 [SECONDN[3], DELAY[3]], [OUTLOWN[1], OUTLOW[1]], [FIRSTN[1], FIRST[1]], [FIRSTN[3], FIRST[3]]].each do |n, p|
  column(n, p)
end

# node_b: band 1 straight up to the bias pair, the other two drains on the node_b level
join(FUNCTION[2], BIAS[0])
[BIAS[4], WINDOW[4]].each { |item| down(item, NODE_B_LEVEL) }
hwire(BIAS[0][:cx] - 0.08, WINDOW[4][:cx] + 0.08, NODE_B_LEVEL)

# low_window strapped over the row
hwire(WINDOW[2][:cx] - 0.08, WINDOW[6][:cx] + 0.08, TUB_Y + 0.80)

# low_middle and low_series under the window holder to the keepers
up(FUNCTION[4], MIDDLE_LEVEL + M1_W)
hwire(FUNCTION[4][:cx] - 0.08, KEEP[4][:cx] + 0.08, MIDDLE_LEVEL)
[KEEP[0], KEEP[4]].each { |item| down(item, MIDDLE_LEVEL) }
up(FUNCTION[6], SERIES_LEVEL + M1_W)
hwire(FUNCTION[6][:cx] - 0.08, KEEP[8][:cx] + 0.08, SERIES_LEVEL)
down(KEEP[8], SERIES_LEVEL)

# BL: bias gate on the strap level to the MPHOLDLOWMIDDLE pair
hold_x = WINDOW[8][:cx] + 0.065
poly_contact(gx(BIAS[3]), STRAP_LEVEL)
hwire(gx(BIAS[3]) - 0.13, hold_x + 0.13, STRAP_LEVEL)
draw("GatPoly", hold_x - 0.15, STRAP_LEVEL - 0.07, KEEP[1][:x2], STRAP_LEVEL + CONT + 0.07)
poly_contact(hold_x, STRAP_LEVEL)
poly(KEEP[1], STRAP_LEVEL, KEEP[1][:poly][0] + 0.1)
draw("GatPoly", KEEP[1][:x1], HOLD_POLY, KEEP[3][:x2], HOLD_POLY + 0.13)
poly(KEEP[3], HOLD_POLY, KEEP[3][:poly][0] + 0.1)
bl_x = 10 * PIN_GRID_X
port("Metal1", "BL", bl_x - 0.08, STRAP_LEVEL, bl_x + 0.08, STRAP_LEVEL + 0.30)

# low_inverted: window pair joined under the row, the line over the tub
# to the delay gates and down beside OUTLOW to the NAND drains
[WINDOW[1], WINDOW[7]].each { |item| poly(item, WINDOW_POLY, item[:poly][0] + 0.1) }
draw("GatPoly", WINDOW[1][:x1], WINDOW_POLY, WINDOW[7][:x2], WINDOW_POLY + 0.13)
[WINDOW[1], DELAY[1], DELAY[3]].each { |item| rise(item, INVERTED_POLY + 0.13) }
draw("GatPoly", WINDOW[1][:x1], INVERTED_POLY, FEED_X + 0.13, INVERTED_POLY + 0.13)
feed_cx = FEED_X + 0.065
draw("GatPoly", FEED_X, STRAP_LEVEL, FEED_X + 0.13, INVERTED_POLY + 0.13)
poly_contact(feed_cx, STRAP_LEVEL)
up(FIRSTN[0], STRAP_LEVEL + M1_W)
down(FIRST[2], STRAP_LEVEL)
hwire(feed_cx - 0.13, FIRST[2][:cx] + 0.08, STRAP_LEVEL)

# low_delayed: line over the tub from the window pair to the keepers,
# MNDELAYED by the MPKEEPLOWMIDDLE column, the drains by a flag from MPKEEPLOW
[WINDOW[3], WINDOW[5], KEEP[5], KEEP[7]].each { |item| rise(item, DELAYED_POLY + 0.13) }
draw("GatPoly", WINDOW[3][:x1], DELAYED_POLY, KEEP[7][:x2], DELAYED_POLY + 0.13)
join(SECONDN[0], DELAY[0])
poly(KEEP[7], NODE_B_LEVEL - 0.07, KEEP[7][:poly][0] + 0.1)
delayed_x = SECONDN[1][:x1] - 0.33
raise "low_delayed contact too close to low_series" if delayed_x - 0.13 < KEEP[8][:cx] + 0.08 + 0.18 - 1e-6
flag_contact(KEEP[7], delayed_x, NODE_B_LEVEL)
hwire(delayed_x - 0.13, DELAY[0][:cx] + 0.08, NODE_B_LEVEL)

# low_and: drains straight, flag to the MPOUTLOW column, pair joined over the tub
join(SECONDN[4], DELAY[4])
and_x = OUTLOW[0][:cx]
flag_contact(OUTLOW[1], and_x, STRAP_LEVEL)
hwire(DELAY[4][:cx] - 0.08, and_x + 0.13, STRAP_LEVEL)
[OUTLOW[1], OUTLOW[3]].each { |item| rise(item, TUB_POLY + 0.13) }
draw("GatPoly", OUTLOW[1][:x1], TUB_POLY, OUTLOW[3][:x2], TUB_POLY + 0.13)

# YL strap and pin
join(OUTLOWN[2], OUTLOW[2])
yl_x = 22 * PIN_GRID_X
port("Metal1", "YL", OUTLOW[2][:cx] - 0.08, STRAP_LEVEL + 0.14, yl_x + 0.08, STRAP_LEVEL + 0.30)

# low_first_middle
up(FIRSTN[2], SERIES_LEVEL + M1_W)
hwire(FIRSTN[2][:cx] - 0.08, FIRST[6][:cx] + 0.08, SERIES_LEVEL)
down(FIRST[6], SERIES_LEVEL)

# BL at the NAND pair: MPHOLDLOWFIRST joined over the tub
[FIRST[3], FIRST[5]].each { |item| rise(item, TUB_POLY + 0.13) }
draw("GatPoly", FIRST[3][:x1], TUB_POLY, FIRST[5][:x2], TUB_POLY + 0.13)

# AL and BL lines over the VDD line, from the bias pair to the NAND pair
[BIAS[1], FIRST[1]].each do |item|
  rise(item, AL_LINE)
  poly_contact(gx(item), AL_LINE)
end
hwire(gx(BIAS[1]) - 0.13, gx(FIRST[1]) + 0.13, AL_LINE)
[BIAS[3], FIRST[3]].each do |item|
  rise(item, BL_LINE)
  poly_contact(gx(item), BL_LINE)
end
hwire(gx(BIAS[3]) - 0.13, gx(FIRST[3]) + 0.13, BL_LINE)

# AL pin on the MPLOWFIRSTA column
al_x = (gx(FIRST[1]) / PIN_GRID_X).floor * PIN_GRID_X
poly_contact(gx(FIRST[1]), AL_LEVEL)
port("Metal1", "AL", al_x - 0.08, AL_LEVEL - 0.10, gx(FIRST[1]) + 0.13, AL_LEVEL + M1_W)

# VDD sources and the tub tie to the VDD line
[BIAS[2], WINDOW[0], WINDOW[8], KEEP[2], KEEP[6], DELAY[2], OUTLOW[0], OUTLOW[4],
 FIRST[0], FIRST[4]].each { |item| up(item, VDD_LINE + M1_W) }
hwire(stack_x - 0.13, NTAP_X + 0.08, VDD_LINE)
vwire(VDD_SPINE_X, VDD_LINE, VIA_Y + 0.24)

# ----------------------------------------------------------------------
# Band 4: high-half PMOS in the VDDH NWell
# ----------------------------------------------------------------------
# The stack is folded into four fingers of 1.0 um, so Y sits at both
# ends and in the middle and node_a between them.
STACKP = Chain.new(BAND4_Y, 0.345, [
  [:d, "Y", 0.34], [:g, "MPSTACK"], [:d, "node_a", 0.38], [:g, "MPSTACK"], [:d, "Y", 0.38],
  [:g, "MPSTACK"], [:d, "node_a", 0.38], [:g, "MPSTACK"], [:d, "Y", 0.34]])
PULL = Chain.new(BAND4_Y, STACKP.right + 0.21, [
  [:d, "high_series", 0.34], [:g, "MPFUNCTIONA"], [:d, "node_a", 0.38], [:g, "MPFUNCTIONB"],
  [:d, "high_series", 0.41], [:g, "MPDELAYED"], [:d, "VDDH", 0.38], [:g, "MPDELAYED"],
  [:d, "high_series", 0.34]])
FIRSTP = Chain.new(BAND4_Y, PULL.right + 0.21, [
  [:d, "high_first_middle", 0.41], [:g, "MPHOLDHIGHFIRST"], [:d, "VDDH", 0.48],
  [:g, "MPHIGHFIRSTB"], [:d, "high_inverted", 0.44], [:g, "MPHIGHFIRSTA"], [:d, "VDDH", 0.65]])
SECONDP = Chain.new(BAND4_Y, FIRSTP.right + 0.21, [
  [:d, "high_delayed", 0.37], [:g, "MPHIGHSECOND"], [:d, "VDDH", 0.68], [:g, "MPHIGHAND"],
  [:d, "high_and", 0.34]])

draw_chain(STACKP,  { 0 => FULL + [:left], 2 => LOW, 4 => FULL, 6 => LOW, 8 => FULL })
draw_chain(PULL,    { 0 => FULL, 2 => LOW, 4 => FULL, 6 => FULL, 8 => FULL })
draw_chain(FIRSTP,  { 0 => FULL, 2 => FULL, 4 => FULL, 6 => FULL })
draw_chain(SECONDP, { 0 => FULL, 2 => FULL, 4 => FULL })

# ----------------------------------------------------------------------
# Isolated PWell: high-half NMOS
# ----------------------------------------------------------------------
BIASN = Chain.new(ISO_Y, PULL.left, [
  [:d, "VDD", 0.34], [:g, "MNBIAS"], [:d, "node_a", 0.38], [:g, "MNBIASDELAYED"],
  [:d, "VDD", 0.38], [:g, "MNKEEPHIGH"], [:d, "high_series", 0.34]])
FIRSTNH = Chain.new(ISO_Y, FIRSTP[3][:x1] - 0.37, [
  [:d, "VDD", 0.37], [:g, "MNHIGHFIRSTB"], [:d, "high_first_middle", 0.44],
  [:g, "MNHIGHFIRSTA"], [:d, "high_inverted", 0.65]])
SECONDNH = Chain.new(ISO_Y, SECONDP.left, [
  [:d, "high_delayed", 0.37], [:g, "MNHIGHSECOND"], [:d, "VDD", 0.41], [:g, "MNHIGHAND"],
  [:d, "high_and", 0.34]])

[[PULL[1], BIASN[1]], [PULL[3], BIASN[3]], [FIRSTP[3], FIRSTNH[1]], [FIRSTP[5], FIRSTNH[3]],
 [SECONDP[3], SECONDNH[3]]].each { |p, n| same_column(p, n) }

draw_chain(BIASN,    { 0 => FULL, 2 => FULL, 4 => FULL, 6 => FULL })
draw_chain(FIRSTNH,  { 0 => FULL, 2 => FULL, 4 => FULL + [:right] })
draw_chain(SECONDNH, { 0 => FULL, 2 => FULL, 4 => FULL })

# The output pair stands at the right, clear of the AL contact on the
# line under the row, and its VDD source runs on to the PWell tie.
al_clear = gx(FIRST[1]) - 0.33
tie_x = gx(FIRST[3]) + 0.13 + 0.11
OUTN_X = al_clear - 0.47
OUTHP = Chain.new(BAND4_Y, OUTN_X, [[:d, "YH", 0.34], [:g, "MPOUTHIGH"], [:d, "VDDH", 0.34]])
OUTHN = Chain.new(ISO_Y, OUTN_X, [
  [:d, "YH", 0.34], [:g, "MNOUTHIGH"], [:d, "VDD", tie_x - 0.21 - al_clear]])
raise "output pair overlaps the AND pair" if OUTN_X < SECONDP.right + 0.21 - 1e-6

draw_chain(OUTHP, { 0 => FULL, 2 => FULL })
draw_chain(OUTHN, { 0 => FULL, 2 => FULL })

PTAP_X = draw_iso_tie(tie_x)
check_isolated_row(BIASN.left, PTAP_X + TIE_WIDTH / 2, WIDTH)

draw_p_implant(STACKP.left, OUTHP.right, BAND4_Y, BAND4_TOP)

# ----------------------------------------------------------------------
# High half wiring
# ----------------------------------------------------------------------
# VDD sources of the isolated NMOS to the track, VDDH sources to the rail
[BIASN[0], BIASN[4], FIRSTNH[0], SECONDNH[2], OUTHN[2]].each do |item|
  vwire(item[:cx], item[:m1][0], VIA_Y + 0.24)
  via1(item[:cx])
end
[PULL[6], FIRSTP[2], FIRSTP[6], SECONDP[2], OUTHP[2]].each { |item| up(item, VDDH_RAIL_Y) }

# Y: column from MNSTACK, the three stack drains joined over the band
vwire(STACKP[0][:cx], FUNCTION[0][:m1][1] - 0.1, STACKP[0][:m1][0] + 0.1)
[STACKP[0], STACKP[4], STACKP[8]].each { |item| up(item, ARC_LEVEL + M1_W) }
hwire(STACKP[0][:cx] - 0.08, STACKP[8][:cx] + 0.08, ARC_LEVEL)
port("Metal1", "Y", STACKP[0][:cx] - 0.08, 7.56, STACKP[0][:cx] + 0.08, 8.82)

# MPSTACK gates joined under the band, tied to the VDD track
draw("GatPoly", STACKP[1][:x1], BAND4_POLY, STACKP[7][:x2], BAND4_Y - 0.17)
stack_gate_x = gx(STACKP[3])
poly(STACKP[3], VIA_Y - 0.05, BAND4_POLY + 0.05)
poly_contact(stack_gate_x, VIA_Y + 0.015)
via1(stack_gate_x)
draw("Metal1", VDD_SPINE_X - M1_W / 2, VIA_Y - 0.05, stack_gate_x + 0.14, VIA_Y + 0.24)

# node_a: pull-up node straight down to MNBIAS, stack nodes on the upper level
join(BIASN[2], PULL[2])
[STACKP[2], STACKP[6]].each { |item| down(item, UPPER_LEVEL) }
hwire(STACKP[2][:cx] - 0.08, PULL[2][:cx] + 0.08, UPPER_LEVEL)

# high_series: outer pair over the band, inner pair under it, keeper drain up to it
[PULL[0], PULL[4]].each { |item| up(item, ARC_LEVEL + M1_W) }
hwire(PULL[0][:cx] - 0.08, PULL[4][:cx] + 0.08, ARC_LEVEL)
[PULL[4], PULL[8]].each { |item| down(item, SERIES_LOW) }
hwire(PULL[4][:cx] - 0.08, PULL[8][:cx] + 0.08, SERIES_LOW)
up(BIASN[6], SERIES_LOW + M1_W)

# high_inverted and high_first_middle of the first stage
down(FIRSTP[4], UPPER_LEVEL)
up(FIRSTNH[4], UPPER_LEVEL + M1_W)
hwire(FIRSTP[4][:cx] - 0.08, FIRSTNH[4][:cx] + 0.08, UPPER_LEVEL)
up(FIRSTNH[2], JOG_LEVEL + M1_W)
down(FIRSTP[0], JOG_LEVEL)
hwire(FIRSTP[0][:cx] - 0.08, FIRSTNH[2][:cx] + 0.08, JOG_LEVEL)

# high_delayed: drains straight, MPDELAYED pair by the line over band 4,
# MNBIASDELAYED and MNKEEPHIGH by a line under the logic
join(SECONDNH[0], SECONDP[0])
delayed_x = SECONDP[0][:cx]
up(SECONDP[0], TOP_POLY + CONT)
draw("GatPoly", PULL[5][:x1], TOP_POLY, delayed_x + 0.15, TOP_POLY + 0.13)
poly_contact(delayed_x, TOP_POLY)
[BIASN[3], BIASN[5]].each { |item| poly(item, item[:poly][1] - 0.1, DELAYED_LEVEL + 0.13) }
draw("GatPoly", BIASN[3][:x1], DELAYED_LEVEL, SECONDNH[0][:cx] + 0.15, DELAYED_LEVEL + 0.13)
poly_contact(SECONDNH[0][:cx], DELAYED_LEVEL)

# high_and: drains straight, line to MNBIAS and the output pair
join(SECONDNH[4], SECONDP[4])
poly(BIASN[1], BIASN[1][:poly][1] - 0.1, AND_LEVEL + 0.13)
poly(OUTHN[1], OUTHN[1][:poly][1] - 0.1, AND_LEVEL + 0.13)
poly(OUTHP[1], AND_LEVEL, OUTHP[1][:poly][0] + 0.1)
draw("GatPoly", BIASN[1][:x1], AND_LEVEL, OUTHP[1][:x2], AND_LEVEL + 0.13)
poly_contact(SECONDNH[4][:cx], AND_LEVEL)

# high_inverted to the second stage and the AND gate: band 4 gates on
# one line, isolated gates on another, both from the first-stage drain
inverted_x = FIRSTNH[4][:cx]
[SECONDP[1], SECONDP[3]].each { |item| poly(item, INVERTED_LEVEL, item[:poly][0] + 0.1) }
draw("GatPoly", inverted_x - 0.15, INVERTED_LEVEL, SECONDP[3][:x2], INVERTED_LEVEL + 0.13)
poly_contact(inverted_x, INVERTED_LEVEL)
[SECONDNH[1], SECONDNH[3]].each { |item| poly(item, item[:poly][1] - 0.1, LOW_CONTACT + 0.13) }
draw("GatPoly", inverted_x - 0.15, LOW_CONTACT, SECONDNH[3][:x2], LOW_CONTACT + 0.13)
poly_contact(inverted_x, LOW_CONTACT)

# AH: MPFUNCTIONA and MPHIGHFIRSTA on one line, MNHIGHFIRSTA by a column
# set off to the right of its gate to leave room for the BH column
ah_x = gx(FIRSTNH[3]) + 0.06
[PULL[1], FIRSTP[5]].each { |item| poly(item, AH_LEVEL, item[:poly][0] + 0.1) }
draw("GatPoly", PULL[1][:x1], AH_LEVEL, FIRSTP[5][:x2], AH_LEVEL + 0.13)
poly_contact(ah_x, AH_LEVEL)
poly(FIRSTNH[3], FIRSTNH[3][:poly][1] - 0.1, LOW_CONTACT)
poly_contact(ah_x, LOW_CONTACT)
vwire(ah_x, LOW_CONTACT, AH_LEVEL + CONT)
ah_pin_x = 15 * PIN_GRID_X
port("Metal1", "AH", ah_x - 0.08, 7.90, ah_pin_x + 0.08, 8.06)

# BH: MPFUNCTIONB and the first-stage PMOS on one line, MNHIGHFIRSTB by
# a column as far right of the high_first_middle column as AH allows.
# A BH edge coupled onto high_first_middle lifts it past VDDH while
# MPHOLDHIGHFIRST turns off.
bh_x = FIRSTP[2][:cx]
bh_column_x = ah_x - 0.39
[PULL[3], FIRSTP[1], FIRSTP[3]].each { |item| poly(item, BH_LEVEL, item[:poly][0] + 0.1) }
draw("GatPoly", PULL[3][:x1], BH_LEVEL, FIRSTP[3][:x2], BH_LEVEL + 0.13)
draw("GatPoly", FIRSTP[1][:x1], BH_LEVEL - 0.07, FIRSTP[3][:x2], BH_LEVEL + CONT + 0.07)
poly_contact(bh_x, BH_LEVEL)
poly(FIRSTNH[1], FIRSTNH[1][:poly][1] - 0.1, LOW_CONTACT)
poly_contact(gx(FIRSTNH[1]), LOW_CONTACT)
hwire(gx(FIRSTNH[1]), bh_column_x + M1_W / 2, LOW_CONTACT)
hwire(bh_x, bh_column_x + M1_W / 2, BH_LEVEL)
vwire(bh_column_x, LOW_CONTACT, BH_LEVEL + CONT)
bh_pin_x = 13 * PIN_GRID_X
port("Metal1", "BH", bh_pin_x - 0.08, 8.74, bh_column_x + 0.08, 8.90)

# YH strap and pin
join(OUTHN[0], OUTHP[0])
port("Metal1", "YH", OUTHP[0][:cx] - 0.08, 7.56, OUTHP[0][:cx] + 0.08, 8.82)

LAYOUT.write($out)
