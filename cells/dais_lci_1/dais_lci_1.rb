# ----------------------------------------------------------------------
# dais_lci_1.rb  Layout of level converter I
# ----------------------------------------------------------------------

raise "root is not given (-rd root=...)" unless $root
raise "out is not given (-rd out=...)"   unless $out

load File.join($root, "tech", "template.rb")
include DaisTemplate

# ----------------------------------------------------------------------
# Device sizes (w and l per finger in um, as in dais_lci_1.cdl)
# ----------------------------------------------------------------------
SIZE = {
  "MNPASS"       => [2.0,  0.13], "MPPASS"       => [1.5,  0.13],
  "MNLOWSENSE"   => [1.0,  0.13], "MPLOWSENSE"   => [0.15, 0.13],
  "MPKEEPLOW"    => [0.45, 0.13], "MNKEEPHIGH"   => [0.6,  0.13],
  "MPHIGHSENSE"  => [1.5,  0.13], "MNHIGHSENSE"  => [0.15, 0.13],
  "MNLOWBUFFER"  => [0.3,  0.13], "MPLOWBUFFER"  => [0.15, 0.13],
  "MNOUTLOW"     => [1.0,  0.13], "MPOUTLOW"     => [0.75, 0.13],
  "MPHIGHBUFFER" => [0.3,  0.13], "MNHIGHBUFFER" => [0.15, 0.13],
  "MPOUTHIGH"    => [1.5,  0.13], "MNOUTHIGH"    => [1.0,  0.13],
}

# ----------------------------------------------------------------------
# Cell frame and own wiring levels, in um
# ----------------------------------------------------------------------
# Band 4 sets the width. MPOUTHIGH takes a chain of its own beside the
# high_buffer drain, because in one chain with the sense PMOS its gate
# would lie past high_inverted and high_buffer would have to cross it.
WIDTH        = 17 * SITE_WIDTH

A_STRAP      = BAND1_Y + 0.02           # under the MNPASS rail diffusions
A_ARC        = BAND4_Y + 1.16           # over the MPPASS rail diffusions
RAIL_STRAP   = BAND4_Y - 0.32           # high_rail and high_buffer under band 4
KEEP_LEVEL   = ISO_TOP + 0.76           # high_inverted over the isolated row
BUFFER_LEVEL = ISO_Y - 0.38             # high_buffer under the isolated row
YH_LEVEL     = VDD_LINE + 0.34          # YH under high_buffer
PIN_BOTTOM   = 7.56
PIN_TOP      = 8.82

CELL_NAME = "dais_lci_1"
load File.join($root, "tech", "cell.rb")

# ----------------------------------------------------------------------
# Frame, rails, rail ties and wells
# ----------------------------------------------------------------------
draw_plan(WIDTH)

# ----------------------------------------------------------------------
# Band 1: substrate NMOS
# ----------------------------------------------------------------------
# The A diffusions are joined under the chain and the low_rail ones over
# it. The low_rail contacts start 0.41 um up to clear the A strap.
RAIL_CONTACTS = [0.41, 9.9]

PASSN = Chain.new(BAND1_Y, 0.345, [
  [:d, "A", 0.50], [:g, "MNPASS"], [:d, "low_rail", 0.38], [:g, "MNPASS"],
  [:d, "A", 0.38], [:g, "MNPASS"], [:d, "low_rail", 0.34]])
SENSEN = Chain.new(BAND1_Y, 2.60, [
  [:d, "low_inverted", 0.37], [:g, "MNLOWSENSE"], [:d, "VSS", 0.44], [:g, "MNLOWBUFFER"],
  [:d, "low_buffer", 0.37]])
OUTN = Chain.new(BAND1_Y, SENSEN.right + 0.21, [
  [:d, "VSS", 0.34], [:g, "MNOUTLOW"], [:d, "YL", 0.38]])

draw_chain(PASSN,  { 0 => FULL + [:left], 2 => RAIL_CONTACTS, 4 => FULL, 6 => RAIL_CONTACTS })
draw_chain(SENSEN, { 0 => FULL + [:left], 2 => FULL, 4 => FULL + [:right] })
draw_chain(OUTN,   { 0 => FULL, 2 => FULL + [:left] })

# ----------------------------------------------------------------------
# Bias tub: PMOS in the VDD NWell ring
# ----------------------------------------------------------------------
KEEPP = Chain.new(TUB_Y, 1.20, [
  [:d, "low_rail", 0.34], [:g, "MPKEEPLOW"], [:d, "VDD", 0.34]])
SENSEP = Chain.new(TUB_Y, SENSEN.left, [
  [:d, "low_inverted", 0.37], [:g, "MPLOWSENSE"], [:d, "VDD", 0.44], [:g, "MPLOWBUFFER"],
  [:d, "low_buffer", 0.37]])
OUTP = Chain.new(TUB_Y, OUTN.left, [
  [:d, "VDD", 0.34], [:g, "MPOUTLOW"], [:d, "YL", 0.38], [:g, "MPOUTLOW"], [:d, "VDD", 0.34]])

[[SENSEP[1], SENSEN[1]], [SENSEP[3], SENSEN[3]], [OUTP[1], OUTN[1]]].each { |p, n| same_column(p, n) }

draw_chain(KEEPP,  { 0 => FULL, 2 => FULL })
draw_chain(SENSEP, { 0 => FULL + [:left], 2 => FULL, 4 => FULL + [:right] })
draw_chain(OUTP,   { 0 => FULL, 2 => FULL, 4 => FULL })

# ----------------------------------------------------------------------
# Band 4: VDDH NWell PMOS
# ----------------------------------------------------------------------
# A is on the outer MPPASS diffusions and leaves the band on the left
# column. The high_rail contacts stop 0.91 um up to clear the A arc.
PASS_SPEC = [[:d, "A", 0.34]]
4.times do |pair|
  PASS_SPEC << [:g, "MPPASS"] << [:d, "high_rail", 0.38] << [:g, "MPPASS"]
  PASS_SPEC << [:d, "A", pair == 3 ? 0.34 : 0.38]
end
PASSP = Chain.new(BAND4_Y, 0.345, PASS_SPEC)
SENSEHP = Chain.new(BAND4_Y, PASSP.right + 0.21, [
  [:d, "VDDH", 0.34], [:g, "MPHIGHSENSE"], [:d, "high_inverted", 0.38], [:g, "MPHIGHSENSE"],
  [:d, "VDDH", 0.41], [:g, "MPHIGHBUFFER"], [:d, "high_buffer", 0.34]])
OUTHP = Chain.new(BAND4_Y, SENSEHP.right + 0.21, [
  [:d, "VDDH", 0.34], [:g, "MPOUTHIGH"], [:d, "YH", 0.34]])

raise "band 4 is wider than the cell" if OUTHP.right > WIDTH - 0.345 + 1e-6

PASS_A    = (0...PASSP.items.size).step(4).to_a
PASS_RAIL = (2...PASSP.items.size).step(4).to_a
draw_chain(PASSP, PASS_A.to_h { |i| [i, FULL] }.merge(PASS_RAIL.to_h { |i| [i, [0.07, 0.91]] }))
draw_chain(SENSEHP, { 0 => FULL, 2 => FULL + [:left], 4 => FULL, 6 => FULL })
draw_chain(OUTHP,   { 0 => FULL, 2 => FULL })

# ----------------------------------------------------------------------
# Isolated PWell: NMOS over nBuLay
# ----------------------------------------------------------------------
KEEPN = Chain.new(ISO_Y, 1.70, [
  [:d, "high_rail", 0.34], [:g, "MNKEEPHIGH"], [:d, "VDD", 0.34]])
OUTHN = Chain.new(ISO_Y, KEEPN.right + 0.21 + TIE_WIDTH + 0.21, [
  [:d, "YH", 0.50], [:g, "MNOUTHIGH"], [:d, "VDD", 0.34]])
SENSEHN = Chain.new(ISO_Y, SENSEHP[2][:x1], [
  [:d, "high_inverted", 0.38], [:g, "MNHIGHSENSE"], [:d, "VDD", 0.44], [:g, "MNHIGHBUFFER"],
  [:d, "high_buffer", 0.37]])

same_column(SENSEHP[3], SENSEHN[1])

draw_chain(KEEPN,   { 0 => FULL, 2 => FULL })
draw_chain(OUTHN,   { 0 => FULL + [:left], 2 => FULL })
draw_chain(SENSEHN, { 0 => FULL + [:right], 2 => FULL, 4 => FULL })

# PWell tie beside the MNKEEPHIGH source
PTAP_X = draw_iso_tie(KEEPN.right + 0.21)
check_isolated_row(KEEPN.left, SENSEHN.right, WIDTH)

# ----------------------------------------------------------------------
# Tub tie and implants
# ----------------------------------------------------------------------
NTAP_X = draw_tub_tie(OUTP.right + 0.45)

draw_p_implant(PASSP.left, OUTHP.right, BAND4_Y, BAND4_TOP)
draw_p_implant(KEEPP.left, OUTP.right,  TUB_Y,   TUB_TOP)

# ----------------------------------------------------------------------
# Low half wiring
# ----------------------------------------------------------------------
# VSS sources to the rail
[SENSEN[2], OUTN[0]].each { |item| down(item, 0.0) }

# A diffusions joined under the chain
hwire(PASSN[0][:cx] - 0.08, PASSN[4][:cx] + 0.08, A_STRAP)

# MNPASS gates to the VDD line
pass_x = gx(PASSN[1]) - 0.025
draw("GatPoly", PASSN[1][:x1], BAND1_TOP + 0.07, PASSN[5][:x2], BAND1_TOP + 0.20)
poly(PASSN[1], PASSN[1][:poly][1] - 0.1, VDD_LINE)
poly_contact(pass_x, VDD_LINE)

# low_rail to the keeper and sense gates
[PASSN[2], PASSN[6]].each { |item| up(item, LOW_1 + M1_W) }
rail_x = PASSN[6][:x2] + 0.005
hwire(PASSN[2][:cx] - 0.08, rail_x + 0.13, LOW_1)
poly_contact(rail_x, LOW_1)
draw("GatPoly", rail_x - 0.15, LOW_1, SENSEN[3][:x2], LOW_1 + 0.13)
vwire(KEEPP[0][:cx], LOW_1, KEEPP[0][:m1][0] + 0.1)

# shared gates of band 1 and the tub
[[SENSEN[1], SENSEP[1]], [SENSEN[3], SENSEP[3]], [OUTN[1], OUTP[1]]].each do |n, p|
  poly(n, n[:poly][1] - 0.1, p[:poly][0] + 0.1)
end

# low_inverted to the MPKEEPLOW gate
join(SENSEN[0], SENSEP[0])
keep_x = KEEPP[2][:cx]
flag_contact(KEEPP[1], keep_x, LOW_2)
hwire(keep_x - 0.13, SENSEP[0][:cx] + 0.08, LOW_2)

# low_buffer to the output gates
join(SENSEN[4], SENSEP[4])
buffer_x = OUTN[1][:x1] - 0.17
flag_contact(OUTN[1], buffer_x, LOW_1)
hwire(SENSEN[4][:cx] - 0.08, buffer_x + 0.13, LOW_1)
[OUTP[1], OUTP[3]].each { |item| poly(item, item[:poly][1] - 0.1, TUB_POLY + 0.13) }
draw("GatPoly", OUTP[1][:x1], TUB_POLY, OUTP[3][:x2], TUB_POLY + 0.13)

# YL strap and pin
join(OUTN[2], OUTP[2])
port("Metal1", "YL", OUTP[2][:cx] - 0.08, BAND1_TOP, OUTP[2][:cx] + 0.08, TUB_Y)

# VDD sources and tub tie
[KEEPP[2], SENSEP[2], OUTP[0], OUTP[4]].each { |item| up(item, VDD_LINE + M1_W) }
hwire(pass_x - 0.13, NTAP_X + 0.08, VDD_LINE)

# ----------------------------------------------------------------------
# High half wiring
# ----------------------------------------------------------------------
# isolated VDD sources to the track
[KEEPN[2], OUTHN[2], SENSEHN[2]].each do |item|
  vwire(item[:cx], item[:m1][0], VIA_Y + 0.24)
  via1(item[:cx])
end
down(KEEPN[2], VDD_LINE)

# VDDH sources to the rail
[SENSEHP[0], SENSEHP[4], OUTHP[0]].each { |item| up(item, VDDH_RAIL_Y) }

# A arc, column and pin
PASS_A.each { |i| up(PASSP[i], A_ARC + M1_W) }
hwire(PASSP[0][:cx] - 0.08, PASSP[PASS_A.last][:cx] + 0.08, A_ARC)
raise "A column is not over MNPASS" unless (PASSP[0][:cx] - PASSN[0][:cx]).abs < 1e-6
vwire(PASSP[0][:cx], PASSN[0][:m1][1] - 0.1, PASSP[0][:m1][0] + 0.1)
port("Metal1", "A", PASSP[0][:cx] - 0.08, PIN_BOTTOM, PASSP[0][:cx] + 0.08, PIN_TOP)

# MPPASS gates to the VDD track
drop = PASSP[3]
draw("GatPoly", PASSP[1][:x1], BAND4_POLY, PASSP[PASSP.items.size - 2][:x2], BAND4_Y - 0.17)
poly(drop, VIA_Y - 0.05, BAND4_POLY + 0.05)
poly_contact(gx(drop), VIA_Y + 0.015)
via1(gx(drop))
draw("Metal1", gx(drop) - 0.14, VIA_Y - 0.10, gx(drop) + 0.14, VIA_Y + 0.30)

# high_rail to the keeper and sense gates
PASS_RAIL.each { |i| down(PASSP[i], RAIL_STRAP) }
rail_high_x = SENSEHP[0][:x1] + 0.01
hwire(PASSP[PASS_RAIL.first][:cx] - 0.08, rail_high_x + 0.13, RAIL_STRAP)
poly_contact(rail_high_x, RAIL_STRAP)
draw("GatPoly", rail_high_x - 0.15, BAND4_POLY, SENSEHN[3][:x2], BAND4_Y - 0.17)
[SENSEHN[1], SENSEHN[3]].each { |item| poly(item, item[:poly][1] - 0.1, BAND4_POLY + 0.05) }
vwire(KEEPN[0][:cx], KEEPN[0][:m1][1] - 0.1, RAIL_STRAP + M1_W)

# high_inverted to the MNKEEPHIGH gate
join(SENSEHN[0], SENSEHP[2])
keep_high_x = KEEPN[1][:x2] + 0.28
poly(KEEPN[1], KEEPN[1][:poly][1] - 0.1, KEEP_LEVEL)
flag_contact(KEEPN[1], keep_high_x, KEEP_LEVEL)
hwire(keep_high_x - 0.13, SENSEHP[2][:cx] + 0.08, KEEP_LEVEL)

# high_buffer to the output gates
# The high_inverted and high_buffer columns close the channel over the
# isolated row, so MNOUTHIGH is reached under the row.
join(SENSEHN[4], SENSEHP[6])
out_high_x = OUTHP[1][:x1] - 0.195
flag_contact(OUTHP[1], out_high_x, RAIL_STRAP)
hwire(SENSEHP[6][:cx] - 0.08, out_high_x + 0.13, RAIL_STRAP)
down(SENSEHN[4], BUFFER_LEVEL)
poly(OUTHN[1], BUFFER_LEVEL - 0.07, OUTHN[1][:poly][0] + 0.1)
poly_contact(gx(OUTHN[1]), BUFFER_LEVEL)
hwire(gx(OUTHN[1]) - 0.13, SENSEHN[4][:cx] + 0.08, BUFFER_LEVEL)

# YH under the isolated row
yh_x = OUTHP[2][:cx]
down(OUTHN[0], YH_LEVEL)
hwire(OUTHN[0][:cx] - 0.08, yh_x + 0.08, YH_LEVEL)
vwire(yh_x, YH_LEVEL, OUTHP[2][:m1][0] + 0.1)
port("Metal1", "YH", yh_x - 0.08, PIN_BOTTOM, yh_x + 0.08, PIN_TOP)

LAYOUT.write($out)
