# ----------------------------------------------------------------------
# dais_nor2_1.rb  Layout of the tolerant two-input NOR
# ----------------------------------------------------------------------

raise "root is not given (-rd root=...)" unless $root
raise "out is not given (-rd out=...)"   unless $out

load File.join($root, "tech", "template.rb")
include DaisTemplate

# ----------------------------------------------------------------------
# Device sizes (w and l per finger in um, as in dais_nor2_1.cdl)
# ----------------------------------------------------------------------
# MPSTACK and MPDELAYED take three fingers of 1.335 um to fit band 4,
# which draws 4.005 um against 4 um in the schematic.
SIZE = {
  "MNLOWOR"          => [0.5,   0.13], "MPLOWOR"          => [0.45,  0.13],
  "MNOUTLOW"         => [1.0,   0.13], "MPOUTLOW"         => [0.75,  0.13],
  "MPHIGHOR"         => [0.45,  0.13], "MNHIGHOR"         => [0.5,   0.13],
  "MPOUTHIGH"        => [1.5,   0.13], "MNOUTHIGH"        => [1.0,   0.13],
  "MNFUNCTIONA"      => [0.75,  0.13], "MNFUNCTIONB"      => [0.75,  0.13],
  "MNDELAYED"        => [2.0,   0.13], "MPBIAS"           => [1.0,   0.13],
  "MPBIASDELAYED"    => [1.0,   0.13], "MPKEEPLOW"        => [1.0,   0.13],
  "MPLOWFIRSTA"      => [0.4,   0.13], "MPLOWFIRSTB"      => [0.25,  0.13],
  "MNLOWFIRSTA"      => [0.5,   0.13], "MNLOWFIRSTB"      => [0.5,   0.13],
  "MNHOLDLOWFIRST"   => [0.2,   0.13], "MNLOWSECOND"      => [0.5,   0.13],
  "MPLOWSECOND"      => [0.15,  0.8],
  "MPFUNCTIONA"      => [0.75,  0.13], "MPFUNCTIONB"      => [0.75,  0.13],
  "MPDELAYED"        => [1.335, 0.13],
  "MNBIASA"          => [1.0,   0.13], "MNBIASB"          => [1.0,   0.13],
  "MNBIASDELAYED"    => [0.5,   0.13], "MNKEEPHIGH"       => [1.0,   0.13],
  "MNKEEPHIGHMIDDLE" => [1.0,   0.13], "MNHOLDHIGHMIDDLE" => [0.5,   0.13],
  "MNHIGHFIRSTA"     => [0.5,   0.13], "MNHIGHFIRSTB"     => [0.5,   0.13],
  "MPHIGHFIRSTA"     => [0.4,   0.13], "MPHIGHFIRSTB"     => [0.25,  0.13],
  "MNHOLDHIGHFIRST"  => [0.2,   0.13], "MNHIGHSECOND"     => [0.15,  0.6],
  "MPHIGHSECOND"     => [1.0,   0.13],
  "MNSTACK"          => [2.0,   0.13], "MPSTACK"          => [1.335, 0.13],
}

# ----------------------------------------------------------------------
# Cell frame and own wiring levels, in um
# ----------------------------------------------------------------------
WIDTH         = 30 * SITE_WIDTH

# Band 1, bottom edges
FUNCTION_Y    = BAND1_TOP - 0.75           # function pair against the top of the band
SERIES_LINK   = 0.90                       # low_series under the function pair
HOLD_POLY     = 1.05                       # MNHOLDLOWFIRST to MNLOWFIRSTA
INVERTED_LOW  = 1.43                       # low_inverted line and its contacts
NODE_B_LEVEL  = LOW_1                      # node_b, low_first_middle, low_delayed and low_or

# Over the tub and the VDD line
OR_LEVEL      = TUB_Y + 0.54               # low_or over the first stage
OR_POLY       = TUB_POLY                   # low_or to MPBIAS
AL_LINE       = VDD_LINE + 0.34            # also the level of every line contact
AL_PAD_TOP    = AL_LINE + 0.21             # short Metal1 cover of a Via1
BL_LINE       = AL_PAD_TOP + 0.18
PAD_WIDTH     = 0.29                       # long Metal1 cover of a Via1

# Between the isolated row and band 4, bottom edges
NEAR_ISO      = ISO_TOP + 0.14             # Metal1 jogs and isolated gate contacts
DELAYED_ISO   = 7.10                       # high_delayed and the high_inverted feed
BH_LOW        = 7.52
AH_LOW        = 7.94
AH_HIGH       = 8.78
BH_HIGH       = 9.20
UPPER_LEVEL   = 9.90                       # node_a, high_series and high_inverted
FIRST_POLY    = BAND4_Y - 0.36             # AH and BH stubs to the first stage
ARC_LEVEL     = BAND4_Y + 1.10             # Y over the stack
TOP_POLY      = BAND4_TOP + 0.18           # high_delayed over band 4
BRIDGE_ISO    = ISO_Y - 0.49               # MNHOLDHIGHFIRST to MNHIGHFIRSTA

CELL_NAME = "dais_nor2_1"
load File.join($root, "tech", "cell.rb")

# Gate centres of two chains in one column
def aligned(upper, lower)
  raise "#{upper[:name]} is not over #{lower[:name]}" unless (gx(upper) - gx(lower)).abs < 1e-6
end

# ----------------------------------------------------------------------
# Frame, rails, rail ties and wells
# ----------------------------------------------------------------------
draw_plan(WIDTH)

# ----------------------------------------------------------------------
# Low half in band 1 and the tub
# ----------------------------------------------------------------------
# The function pair stands against the top of band 1, so low_series
# joins its two ends under it and node_b leaves from its middle upwards
# without a crossing.
STACKN = Chain.new(BAND1_Y, 0.345, [
  [:d, "Y", 0.50], [:g, "MNSTACK"], [:d, "node_b", 0.47]])
FUNCTION = Chain.new(FUNCTION_Y, STACKN.right + 0.21, [
  [:d, "low_series", 0.34], [:g, "MNFUNCTIONB"], [:d, "node_b", 0.40], [:g, "MNFUNCTIONA"],
  [:d, "low_series", 0.34]])

draw_chain(STACKN,   { 0 => FULL + [:left], 2 => FULL })
draw_chain(FUNCTION, { 0 => FULL, 2 => FULL, 4 => FULL })

# Bias chain in the tub, with AL and BL rising past its left end
BIAS = Chain.new(TUB_Y, FUNCTION[3][:x2] + 0.07, [
  [:d, "VDD", 0.34], [:g, "MPBIAS"], [:d, "node_b", 0.38], [:g, "MPBIASDELAYED"],
  [:d, "VDD", 0.38], [:g, "MPKEEPLOW"], [:d, "low_series", 0.40]])
DELAYN = Chain.new(BAND1_Y, BIAS[6][:x1] + 0.04, [
  [:d, "low_series", 0.40], [:g, "MNDELAYED"], [:d, "VSS", 0.41]])

draw_chain(BIAS,   { 0 => FULL, 2 => FULL, 4 => FULL, 6 => FULL })
draw_chain(DELAYN, { 0 => FULL, 2 => FULL })

# Second stage, MNLOWSECOND centred under the long MPLOWSECOND
SECONDN = Chain.new(BAND1_Y, DELAYN.right + 0.21, [
  [:d, "low_delayed", 0.37], [:g, "MNLOWSECOND"], [:d, "VSS", 0.41]])
SECONDP = Chain.new(TUB_Y, gx(SECONDN[1]) - 0.40 - 0.37, [
  [:d, "low_delayed", 0.37], [:g, "MPLOWSECOND"], [:d, "VDD", 0.37]])
raise "second stage too close to the bias chain" if SECONDP.left < BIAS.right + 0.21 - 1e-6

draw_chain(SECONDP, { 0 => FULL, 2 => FULL })
draw_chain(SECONDN, { 0 => FULL, 2 => FULL })

# First stage. The wide VDD source of the PMOS leaves room for the
# low_or contact between its riser and MPLOWFIRSTA.
FIRSTN = Chain.new(BAND1_Y, [SECONDN.right + 0.21, SECONDP.right + 0.17].max, [
  [:d, "low_first_middle", 0.37], [:g, "MNHOLDLOWFIRST"], [:d, "VSS", 0.41],
  [:g, "MNLOWFIRSTA"], [:d, "low_inverted", 0.41], [:g, "MNLOWFIRSTB"], [:d, "VSS", 0.37]])
FIRSTP = Chain.new(TUB_Y, FIRSTN[3][:x1] - 0.87, [
  [:d, "VDD", 0.87], [:g, "MPLOWFIRSTA"], [:d, "low_first_middle", 0.41], [:g, "MPLOWFIRSTB"],
  [:d, "low_inverted", 0.37]])
raise "first stage too close to the second" if FIRSTP.left < SECONDP.right + 0.21 - 1e-6

draw_chain(FIRSTN, { 0 => FULL, 2 => FULL, 4 => FULL, 6 => FULL })
draw_chain(FIRSTP, { 0 => FULL + [:left], 2 => FULL, 4 => FULL })

# OR and output stage, clear of the low_inverted contact beside it
ORN = Chain.new(BAND1_Y, FIRSTP[4][:x2] + 0.62, [
  [:d, "low_or", 0.37], [:g, "MNLOWOR"], [:d, "VSS", 0.45], [:g, "MNOUTLOW"], [:d, "YL", 0.37]])
ORP = Chain.new(TUB_Y, ORN.left, [
  [:d, "low_or", 0.37], [:g, "MPLOWOR"], [:d, "VDD", 0.45], [:g, "MPOUTLOW"],
  [:d, "YL", 0.38], [:g, "MPOUTLOW"], [:d, "VDD", 0.34]])

draw_chain(ORN, { 0 => FULL, 2 => FULL, 4 => FULL })
draw_chain(ORP, { 0 => FULL, 2 => FULL, 4 => FULL, 6 => FULL })

[[SECONDP[1], SECONDN[1]], [FIRSTP[1], FIRSTN[3]], [FIRSTP[3], FIRSTN[5]], [ORP[1], ORN[1]],
 [ORP[3], ORN[3]]].each { |p, n| aligned(p, n) }

# ----------------------------------------------------------------------
# Tub tie and implant
# ----------------------------------------------------------------------
NTAP_X = draw_tub_tie(ORP.right + 0.45)
raise "tub tie too close to the right edge" if NTAP_X + TIE_WIDTH / 2 > WIDTH - TIE_NWELL_ENCLOSURE + 1e-6

draw_p_implant(BIAS.left, ORP.right, TUB_Y, TUB_TOP)

# ----------------------------------------------------------------------
# Low half wiring
# ----------------------------------------------------------------------
# VSS sources to the rail
[DELAYN[2], SECONDN[2], FIRSTN[2], FIRSTN[6], ORN[2]].each { |item| down(item, 0.0) }

# MNSTACK gate up beside the tub to the VDD line
stack_x = gx(STACKN[1]) - 0.025
rise(STACKN[1], VDD_LINE)
poly_contact(stack_x, VDD_LINE)

# VDD sources and the tub tie to the VDD line
[BIAS[0], BIAS[4], SECONDP[2], FIRSTP[0], ORP[2], ORP[6]].each { |item| up(item, VDD_LINE + M1_W) }
hwire(stack_x - 0.13, NTAP_X + 0.08, VDD_LINE)

# low_series under the function pair, on to MNDELAYED and MPKEEPLOW
[FUNCTION[0], FUNCTION[4]].each { |item| down(item, SERIES_LINK) }
hwire(FUNCTION[0][:cx] - 0.08, DELAYN[0][:cx] + 0.08, SERIES_LINK)
join(DELAYN[0], BIAS[6])

# node_b on one level
[STACKN[2], FUNCTION[2]].each { |item| up(item, NODE_B_LEVEL + M1_W) }
hwire(STACKN[2][:cx] - 0.08, BIAS[2][:cx] + 0.08, NODE_B_LEVEL)
down(BIAS[2], NODE_B_LEVEL)

# low_delayed bridge under the tub, flag over the VSS source
bridge_y = DELAYN[1][:poly][1]
[BIAS[3], BIAS[5]].each { |item| drop(item, bridge_y) }
draw("GatPoly", BIAS[3][:x1], bridge_y, DELAYN[1][:x2], bridge_y + 0.13)
delayed_x = DELAYN[1][:x2] + 0.15
flag_contact(DELAYN[1], delayed_x, NODE_B_LEVEL)
up(SECONDN[0], NODE_B_LEVEL + M1_W)
down(SECONDP[0], NODE_B_LEVEL)
hwire(delayed_x - 0.13, SECONDN[0][:cx] + 0.08, NODE_B_LEVEL)

# Shared gates of band 1 and the tub
[[SECONDN[1], SECONDP[1]], [FIRSTN[3], FIRSTP[1]], [FIRSTN[5], FIRSTP[3]], [ORN[1], ORP[1]],
 [ORN[3], ORP[3]]].each { |n, p| column(n, p) }

# AL bridge from MNHOLDLOWFIRST to MNLOWFIRSTA
rise(FIRSTN[1], HOLD_POLY + 0.13)
draw("GatPoly", FIRSTN[1][:x1], HOLD_POLY, FIRSTN[3][:x2], HOLD_POLY + 0.13)

# low_first_middle over MNLOWFIRSTA to the tub drain
up(FIRSTN[0], NODE_B_LEVEL + M1_W)
hwire(FIRSTN[0][:cx] - 0.08, FIRSTP[2][:cx] + 0.08, NODE_B_LEVEL)
down(FIRSTP[2], NODE_B_LEVEL)

# low_inverted drains on one line with a contact at each end. Poly
# from there runs under low_first_middle to the second stage and under
# low_or to the OR stage.
up(FIRSTN[4], INVERTED_LOW + M1_W)
down(FIRSTP[4], INVERTED_LOW)
inverted_left  = FIRSTN[3][:x1] - 0.33
inverted_right = ORN[0][:cx] - 0.39
raise "low_inverted contact too close to low_first_middle" if inverted_left < FIRSTN[0][:cx] + 0.39 - 1e-6
raise "low_inverted contact too close to its drain" if inverted_right < FIRSTP[4][:cx] + 0.39 - 1e-6
[inverted_left, inverted_right].each { |x| poly_contact(x, INVERTED_LOW) }
hwire(inverted_left - 0.13, inverted_right + 0.13, INVERTED_LOW)
draw("GatPoly", SECONDN[1][:x1], INVERTED_LOW, inverted_left, INVERTED_LOW + 0.13)
draw("GatPoly", inverted_right, INVERTED_LOW, ORN[1][:x2], INVERTED_LOW + 0.13)

# low_or drains, flag to the output column, fingers joined over the tub
join(ORN[0], ORP[0])
out_x = ORN[1][:x2] + 0.18 + 0.15
raise "low_or flag too close to YL" if out_x + 0.13 + 0.18 > ORN[4][:cx] - 0.08 + 1e-6
flag_contact(ORN[3], out_x, NODE_B_LEVEL)
hwire(ORN[0][:cx] - 0.08, out_x + 0.13, NODE_B_LEVEL)
[ORP[3], ORP[5]].each { |item| rise(item, TUB_POLY + 0.13) }
draw("GatPoly", ORP[3][:x1], TUB_POLY, ORP[5][:x2], TUB_POLY + 0.13)

# low_or reaches MPBIAS in Metal1 over the first stage, then in poly
# under the VDD riser of MPLOWFIRSTA and along the line over the tub.
or_x = FIRSTP[1][:x1] - 0.33
raise "low_or contact too close to the VDD riser" if or_x < FIRSTP[0][:cx] + 0.39 - 1e-6
poly_contact(or_x, OR_LEVEL)
up(ORP[0], OR_LEVEL + M1_W)
hwire(or_x - 0.13, ORP[0][:cx] + 0.08, OR_LEVEL)
draw("GatPoly", or_x - 0.065, OR_LEVEL, or_x + 0.065, OR_POLY + 0.13)
rise(BIAS[1], OR_POLY + 0.13)
draw("GatPoly", BIAS[1][:x1], OR_POLY, or_x + 0.065, OR_POLY + 0.13)

# YL strap and pin
join(ORN[4], ORP[4])
yl_x = (ORN[4][:cx] / PIN_GRID_X).ceil * PIN_GRID_X
port("Metal1", "YL", ORN[4][:cx] - 0.08, NODE_B_LEVEL, yl_x + 0.08, NODE_B_LEVEL + M1_W)

# ----------------------------------------------------------------------
# AL and BL lines over the VDD line
# ----------------------------------------------------------------------
# Every contact sits on the AL line, clear of the isolated gates. BL
# takes the outer pair of columns and climbs to its own line.
al_columns = [FUNCTION[3], FIRSTP[1]]
bl_columns = [FUNCTION[1], FIRSTP[3]]
(al_columns + bl_columns).each do |item|
  rise(item, AL_LINE + 0.1)
  poly_contact(gx(item), AL_LINE)
end
bl_columns.each { |item| vwire(gx(item), AL_LINE, BL_LINE + M1_W) }
hwire(gx(al_columns[0]) - 0.13, gx(al_columns[1]) + 0.13, AL_LINE)
hwire(gx(bl_columns[0]) - 0.08, gx(bl_columns[1]) + 0.08, BL_LINE)

# Via1 landing pads on the Metal2 grid. The AL pad fills the space
# between the VDD and BL lines, and the BL pad widens the left riser.
al_x = (gx(al_columns[0]) / PIN_GRID_X).ceil * PIN_GRID_X + PIN_GRID_X
bl_x = (gx(bl_columns[0]) / PIN_GRID_X).floor * PIN_GRID_X
port("Metal1", "AL", al_x - PAD_WIDTH / 2, AL_LINE, al_x + PAD_WIDTH / 2, AL_PAD_TOP)
port("Metal1", "BL", bl_x - PAD_WIDTH / 2, AL_LINE, gx(bl_columns[0]) + 0.08, BL_LINE + M1_W)

# ----------------------------------------------------------------------
# High half in band 4 and the isolated row
# ----------------------------------------------------------------------
# The isolated chain keeps node_a, high_middle and high_series in the
# order of band 4, and the function pair stands over the first keeper
# drain, so high_middle runs straight between the rows.
KEEPN = Chain.new(ISO_Y, NMOSI_B + TIE_WIDTH + 0.21, [
  [:d, "node_a", 0.34], [:g, "MNBIASA"], [:d, "VDD", 0.38], [:g, "MNBIASB"],
  [:d, "node_a", 0.41], [:g, "MNBIASDELAYED"], [:d, "VDD", 0.50], [:g, "MNHOLDHIGHMIDDLE"],
  [:d, "high_middle", 0.41], [:g, "MNKEEPHIGHMIDDLE"], [:d, "VDD", 0.38], [:g, "MNKEEPHIGHMIDDLE"],
  [:d, "high_middle", 0.38], [:g, "MNKEEPHIGHMIDDLE"], [:d, "VDD", 0.38], [:g, "MNKEEPHIGH"],
  [:d, "high_series", 0.34]])
# Contacts of the middle nodes start on the second row, away from the
# AL and BL lines under the row.
RAISED = [0.41, 9.9]
draw_chain(KEEPN, { 0 => RAISED, 2 => FULL, 4 => RAISED, 6 => FULL, 8 => RAISED, 10 => FULL,
                    12 => RAISED, 14 => FULL, 16 => RAISED })

STACKP = Chain.new(BAND4_Y, 0.345, [
  [:d, "Y", 0.34], [:g, "MPSTACK"], [:d, "node_a", 0.38], [:g, "MPSTACK"],
  [:d, "Y", 0.38], [:g, "MPSTACK"], [:d, "node_a", 0.41]])
PULL = Chain.new(BAND4_Y, KEEPN[8][:cx] - 0.19 - 0.13 - 0.41, [
  [:d, "node_a", 0.41], [:g, "MPFUNCTIONA"], [:d, "high_middle", 0.38], [:g, "MPFUNCTIONB"],
  [:d, "high_series", 0.41], [:g, "MPDELAYED"], [:d, "VDDH", 0.41], [:g, "MPDELAYED"],
  [:d, "high_series", 0.38], [:g, "MPDELAYED"], [:d, "VDDH", 0.34]])

draw_chain(STACKP, { 0 => FULL + [:left], 2 => LOW, 4 => FULL, 6 => FULL })
draw_chain(PULL,   { 0 => FULL, 2 => FULL, 4 => FULL, 6 => FULL, 8 => FULL, 10 => FULL })
raise "high_middle is not straight" unless (PULL[2][:cx] - KEEPN[8][:cx]).abs < 1e-6

# Second stage, high_delayed straight between the rows
SECONDNH = Chain.new(ISO_Y, [KEEPN.right + 0.30, PULL.right + 0.21].max, [
  [:d, "high_delayed", 0.37], [:g, "MNHIGHSECOND"], [:d, "VDD", 0.41]])
SECONDPH = Chain.new(BAND4_Y, SECONDNH.left, [
  [:d, "high_delayed", 0.37], [:g, "MPHIGHSECOND"], [:d, "VDDH", 0.50]])

draw_chain(SECONDNH, { 0 => FULL + [:left], 2 => FULL })
draw_chain(SECONDPH, { 0 => FULL + [:left], 2 => FULL })

# First stage, high_first_middle straight between the rows. Its contact
# sits 0.015 um right of the diffusion centre, beside the taller
# MPHIGHFIRSTA. The wide VDD source leaves room for the high_inverted
# contact between MNHIGHFIRSTA and high_first_middle.
FIRSTNH = Chain.new(ISO_Y, SECONDNH.right + 0.30, [
  [:d, "VDD", 0.37], [:g, "MNHIGHFIRSTB"], [:d, "high_inverted", 0.41], [:g, "MNHIGHFIRSTA"],
  [:d, "VDD", 0.47], [:g, "MNHOLDHIGHFIRST"], [:d, "high_first_middle", 0.37]])
draw_chain(FIRSTNH, { 0 => FULL, 2 => FULL, 4 => FULL, 6 => FULL })
FIRSTPH = Chain.new(BAND4_Y, FIRSTNH[6][:cx] - 0.37 - 0.13 - 0.22, [
  [:d, "high_inverted", 0.37], [:g, "MPHIGHFIRSTB"], [:d, "high_first_middle", 0.41],
  [:g, "MPHIGHFIRSTA"], [:d, "VDDH", 0.37]])
draw_chain(FIRSTPH, { 0 => FULL, 2 => FULL, 4 => FULL })
raise "first stage too close to the second" if FIRSTPH.left < SECONDPH.right + 0.21 - 1e-6

# OR and output stage. The wide YH drain in the isolated PWell holds YH
# nearer VDD while both supplies ramp together, which keeps the drain
# junction of MNOUTHIGH below its forward limit at ff.
OUTNH = Chain.new(ISO_Y, [FIRSTNH.right, FIRSTPH.right].max + 0.45, [
  [:d, "high_or", 0.37], [:g, "MNHIGHOR"], [:d, "VDD", 0.45], [:g, "MNOUTHIGH"], [:d, "YH", 0.79]])
OUTPH = Chain.new(BAND4_Y, OUTNH.left, [
  [:d, "high_or", 0.37], [:g, "MPHIGHOR"], [:d, "VDDH", 0.45], [:g, "MPOUTHIGH"], [:d, "YH", 0.37]])
draw_chain(OUTNH, { 0 => FULL, 2 => FULL, 4 => FULL })
draw_chain(OUTPH, { 0 => FULL, 2 => FULL, 4 => FULL })

[[OUTPH[1], OUTNH[1]], [OUTPH[3], OUTNH[3]]].each { |p, n| aligned(p, n) }

PTAP_X = draw_iso_tie(KEEPN.left - 0.21 - TIE_WIDTH)
check_isolated_row(PTAP_X - TIE_WIDTH / 2, OUTNH.right, WIDTH)
raise "band 4 is wider than the cell" if OUTPH.right > WIDTH - 0.345 + 1e-6

draw_p_implant(STACKP.left, OUTPH.right, BAND4_Y, BAND4_TOP)

# ----------------------------------------------------------------------
# High half wiring
# ----------------------------------------------------------------------
# VDD sources of the isolated NMOS to the track, VDDH sources to the rail
[KEEPN[2], KEEPN[6], KEEPN[10], KEEPN[14], SECONDNH[2], FIRSTNH[0], FIRSTNH[4],
 OUTNH[2]].each do |item|
  vwire(item[:cx], item[:m1][0], VIA_Y + 0.24)
  via1(item[:cx])
end
[PULL[6], PULL[10], SECONDPH[2], FIRSTPH[4], OUTPH[2]].each { |item| up(item, VDDH_RAIL_Y) }

# Y column from MNSTACK, stack drains joined over the band
vwire(STACKP[0][:cx], STACKN[0][:m1][1] - 0.1, STACKP[0][:m1][0] + 0.1)
[STACKP[0], STACKP[4]].each { |item| up(item, ARC_LEVEL + M1_W) }
hwire(STACKP[0][:cx] - 0.08, STACKP[4][:cx] + 0.08, ARC_LEVEL)
port("Metal1", "Y", STACKP[0][:cx] - 0.08, 7.56, STACKP[0][:cx] + 0.08, 8.82)

# MPSTACK gates joined under the band and tied to the isolated-row tie
draw("GatPoly", STACKP[1][:x1], BAND4_POLY, STACKP[5][:x2], BAND4_Y - 0.17)
drop(STACKP[3], NEAR_ISO - 0.07)
poly_contact(gx(STACKP[3]), NEAR_ISO)
draw("Metal1", gx(STACKP[3]) - 0.13, VIA_Y + 0.24 - M1_W, PTAP_X + M1_W / 2, NEAR_ISO + CONT)

# node_a over the upper level and the jog
[STACKP[2], STACKP[6], PULL[0]].each { |item| down(item, UPPER_LEVEL) }
hwire(STACKP[2][:cx] - 0.08, PULL[0][:cx] + 0.08, UPPER_LEVEL)
[KEEPN[0], KEEPN[4]].each { |item| up(item, NEAR_ISO + M1_W) }
hwire(KEEPN[0][:cx] - 0.08, KEEPN[4][:cx] + 0.08, NEAR_ISO)
vwire(KEEPN[0][:cx], NEAR_ISO, UPPER_LEVEL + M1_W)

# high_middle straight down to the first keeper drain, the second on the jog
vwire(PULL[2][:cx], KEEPN[8][:m1][1] - 0.1, PULL[2][:m1][0] + 0.1)
up(KEEPN[12], NEAR_ISO + M1_W)
hwire(KEEPN[8][:cx] - 0.08, KEEPN[12][:cx] + 0.08, NEAR_ISO)

# high_series over the upper level down to MNKEEPHIGH
series_x = KEEPN[16][:cx]
[PULL[4], PULL[8]].each { |item| down(item, UPPER_LEVEL) }
hwire(PULL[4][:cx] - 0.08, [series_x, PULL[8][:cx]].max + 0.08, UPPER_LEVEL)
vwire(series_x, KEEPN[16][:m1][1] - 0.1, UPPER_LEVEL + M1_W)

# high_delayed lines over band 4 and over the isolated row
delayed_x = SECONDPH[0][:cx]
raise "high_delayed is not straight" unless (delayed_x - SECONDNH[0][:cx]).abs < 1e-6
vwire(delayed_x, SECONDNH[0][:m1][1] - 0.1, SECONDPH[0][:m1][0] + 0.1)
up(SECONDPH[0], TOP_POLY + CONT)
[PULL[5], PULL[7], PULL[9]].each { |item| rise(item, TOP_POLY + 0.13) }
draw("GatPoly", PULL[5][:x1], TOP_POLY, delayed_x + 0.15, TOP_POLY + 0.13)
poly_contact(delayed_x, TOP_POLY)
[KEEPN[5], KEEPN[9], KEEPN[11], KEEPN[13], KEEPN[15]].each { |item| rise(item, DELAYED_ISO + 0.13) }
draw("GatPoly", KEEPN[5][:x1], DELAYED_ISO, delayed_x + 0.15, DELAYED_ISO + 0.13)
poly_contact(delayed_x, DELAYED_ISO)

# high_inverted column with flags to both second stage gates. The OR
# column is fed low over the row, in Metal1 past MNHIGHFIRSTA and in
# poly under high_first_middle and high_or.
inverted_x = FIRSTNH[2][:cx]
up(FIRSTNH[2], NEAR_ISO + M1_W)
vwire(inverted_x, NEAR_ISO, UPPER_LEVEL + M1_W)
down(FIRSTPH[0], UPPER_LEVEL)
second_x = SECONDPH[1][:x2] + 0.15
drop(SECONDPH[1], UPPER_LEVEL)
flag_contact(SECONDPH[1], second_x, UPPER_LEVEL)
hwire(second_x - 0.13, FIRSTPH[0][:cx] + 0.08, UPPER_LEVEL)
second_n_x = SECONDNH[1][:x2] + 0.15
draw("GatPoly", SECONDNH[1][:x2] - 0.13, SECONDNH[1][:poly][1] - 0.1, SECONDNH[1][:x2], NEAR_ISO)
draw("GatPoly", SECONDNH[1][:x2] - 0.13, NEAR_ISO - 0.07, second_n_x + 0.15, NEAR_ISO + CONT + 0.07)
poly_contact(second_n_x, NEAR_ISO)
hwire(second_n_x - 0.13, inverted_x + 0.08, NEAR_ISO)
or_feed_x = FIRSTNH[3][:x2] + 0.33
raise "high_inverted feed too close to high_first_middle" if or_feed_x > FIRSTNH[6][:cx] - 0.39 + 1e-6
poly_contact(or_feed_x, DELAYED_ISO)
hwire(inverted_x - 0.08, or_feed_x + 0.13, DELAYED_ISO)
draw("GatPoly", or_feed_x, DELAYED_ISO, OUTNH[1][:x2], DELAYED_ISO + 0.13)
column(OUTNH[1], OUTPH[1])

# high_first_middle straight between the rows
first_middle_x = FIRSTPH[2][:cx]
raise "high_first_middle is not straight" unless (first_middle_x - FIRSTNH[6][:cx]).abs < 1e-6
vwire(first_middle_x, FIRSTNH[6][:m1][1] - 0.1, FIRSTPH[2][:m1][0] + 0.1)

# high_or drains and flag to the output column
column(OUTNH[3], OUTPH[3])
join(OUTNH[0], OUTPH[0])
out_high_x = OUTNH[1][:x2] + 0.33
flag_contact(OUTNH[3], out_high_x, BH_LOW)
hwire(OUTNH[0][:cx] - 0.08, out_high_x + 0.13, BH_LOW)

# YH strap and pin, with a landing pad on the Metal2 grid
join(OUTNH[4], OUTPH[4])
yh_x = (OUTPH[4][:cx] / PIN_GRID_X).floor * PIN_GRID_X
port("Metal1", "YH", yh_x - PAD_WIDTH / 2, 8.04, OUTPH[4][:cx] + 0.08, 8.04 + PAD_WIDTH)

# AH and BH reach the band 4 first stage from outside it, so no input
# poly runs beside high_first_middle. The isolated MNHOLDHIGHFIRST
# takes AH by a bridge under the row for the same reason.

# AH lines, pin and bridge
rise(KEEPN[1], AH_HIGH + 0.13)
drop(PULL[1], AH_HIGH)
ah_turn = FIRSTPH[4][:cx]
draw("GatPoly", KEEPN[1][:x1], AH_HIGH, ah_turn + 0.065, AH_HIGH + 0.13)
draw("GatPoly", ah_turn - 0.065, AH_HIGH, ah_turn + 0.065, FIRST_POLY + 0.13)
draw("GatPoly", FIRSTPH[3][:x1], FIRST_POLY, ah_turn + 0.065, FIRST_POLY + 0.13)
drop(FIRSTPH[3], FIRST_POLY)
ah_x = 5 * PIN_GRID_X
poly_contact(ah_x, AH_HIGH)
draw("GatPoly", KEEPN[1][:x1], AH_HIGH - 0.07, ah_x, AH_HIGH)
port("Metal1", "AH", ah_x - 0.13, AH_HIGH - 0.16, ah_x + 0.13, AH_HIGH + 0.24)
draw("GatPoly", KEEPN[1][:x1], AH_LOW, FIRSTNH[3][:x2], AH_LOW + 0.13)
rise(FIRSTNH[3], AH_LOW + 0.13)
[FIRSTNH[3], FIRSTNH[5]].each { |item| poly(item, BRIDGE_ISO, item[:poly][0] + 0.1) }
draw("GatPoly", FIRSTNH[3][:x1], BRIDGE_ISO, FIRSTNH[5][:x2], BRIDGE_ISO + 0.13)

# BH lines, joined by a column that carries the pin
rise(KEEPN[3], BH_LOW + 0.13)
rise(FIRSTNH[1], BH_LOW + 0.13)
draw("GatPoly", KEEPN[3][:x1], BH_LOW, FIRSTNH[1][:x2], BH_LOW + 0.13)
hold_x = KEEPN[7][:x1] - 0.15
rise(KEEPN[7], NEAR_ISO + 0.13)
flag_contact(KEEPN[7], hold_x, NEAR_ISO)
poly_contact(hold_x, BH_LOW)
vwire(hold_x, NEAR_ISO, BH_LOW + CONT)
drop(PULL[3], BH_HIGH)
bh_turn = FIRSTPH[0][:cx]
draw("GatPoly", PULL[3][:x1], BH_HIGH, bh_turn + 0.065, BH_HIGH + 0.13)
draw("GatPoly", bh_turn - 0.065, BH_HIGH, bh_turn + 0.065, FIRST_POLY + 0.13)
draw("GatPoly", bh_turn - 0.065, FIRST_POLY, FIRSTPH[1][:x2], FIRST_POLY + 0.13)
drop(FIRSTPH[1], FIRST_POLY)
bh_x = ((delayed_x + inverted_x) / 2 / PIN_GRID_X).round * PIN_GRID_X
raise "BH column too close to high_delayed or high_inverted" if bh_x - delayed_x < 0.5 || inverted_x - bh_x < 0.5
[BH_LOW, BH_HIGH].each { |y| poly_contact(bh_x, y) }
port("Metal1", "BH", bh_x - 0.08, BH_LOW, bh_x + 0.08, BH_HIGH + CONT)

LAYOUT.write($out)
