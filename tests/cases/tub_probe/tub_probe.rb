# ----------------------------------------------------------------------
# tub_probe.rb  One bias tub holding one isolated NMOS
# ----------------------------------------------------------------------

raise "root is not given (-rd root=...)" unless $root
raise "out is not given (-rd out=...)"   unless $out

# ----------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------
LAYOUT = RBA::Layout.new
LAYOUT.dbu = 0.001
LAYOUT.technology_name = "sg13g2"
TOP = LAYOUT.create_cell("tub_probe")

def layer(number, datatype)
  LAYOUT.layer(number, datatype)
end

def um_box(x1, y1, x2, y2)
  RBA::DBox.new(x1, y1, x2, y2)
end

def draw(layer_index, x1, y1, x2, y2)
  TOP.shapes(layer_index).insert(um_box(x1, y1, x2, y2))
end

# PCell parameters go over as numbers, because strings reach the kit's
# Python code as bytes and the device comes out empty.
def place(name, params, x, y, rotation = 0)
  cell = LAYOUT.create_cell(name, "SG13_dev", params)
  raise "#{name} was not made by SG13_dev" if cell.nil? || cell.bbox.empty?
  TOP.insert(RBA::DCellInstArray.new(cell.cell_index, RBA::DCplxTrans.new(1.0, rotation, false, x, y)))
end

ACTIV    = layer(1, 0)
GATPOLY  = layer(5, 0)
CONT     = layer(6, 0)
METAL1   = layer(8, 0)
M1_PIN   = layer(8, 2)
M1_TEXT  = layer(8, 25)
NWELL    = layer(31, 0)
NBULAY   = layer(32, 0)
BOUNDARY = layer(189, 0)

# ----------------------------------------------------------------------
# Isolated NMOS and its PWell tie
# ----------------------------------------------------------------------
place("nmos",  {"w" => 1.0e-6, "l" => 0.13e-6, "ng" => 1}, 0.0, 0.0)
place("ptap1", {"w" => 0.3e-6, "l" => 1.0e-6}, 1.10, 0.0)

# gate contact above the channel
draw(GATPOLY, 0.34,  1.00, 0.47,  1.30)
draw(GATPOLY, 0.255, 1.30, 0.555, 1.60)
draw(CONT,    0.325, 1.37, 0.485, 1.53)
draw(METAL1,  0.255, 1.29, 0.555, 1.61)

# ----------------------------------------------------------------------
# Tub ring and buried layer
# ----------------------------------------------------------------------
ISOLATED = um_box(0.0, 0.0, 1.40, 1.00)
HOLE     = ISOLATED.enlarged(0.5, 0.5)
OUTER    = ISOLATED.enlarged(1.6, 1.6)

ring = RBA::Region.new(OUTER.to_itype(LAYOUT.dbu)) - RBA::Region.new(HOLE.to_itype(LAYOUT.dbu))
TOP.shapes(NWELL).insert(ring)
TOP.shapes(NBULAY).insert(OUTER)

# ring tie in the right-hand side of the ring, 0.25 um from both ring edges
place("ntap1", {"w" => 0.6e-6, "l" => 2.0e-6}, HOLE.right + 0.25, HOLE.bottom)

# isolated PWell tie strapped to the ring tie, so the body sits on VDD
draw(METAL1, 1.17, 0.35, 2.53, 0.65)

# ----------------------------------------------------------------------
# Substrate tie outside the tub
# ----------------------------------------------------------------------
place("ptap1", {"w" => 0.3e-6, "l" => 2.0e-6}, OUTER.left - 1.0, HOLE.bottom)

# ----------------------------------------------------------------------
# Flatten and clear the kit's own pins and texts
# ----------------------------------------------------------------------
TOP.flatten(true)
LAYOUT.cleanup

LAYOUT.layer_indexes.each do |index|
  info = LAYOUT.get_info(index)
  if info.datatype == 2 || info.layer == 63
    TOP.shapes(index).clear
  else
    texts = TOP.shapes(index).each.select(&:is_text?)
    texts.each { |text| TOP.shapes(index).erase(text) }
  end
end

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------
def port(name, x1, y1, x2, y2)
  draw(M1_PIN, x1, y1, x2, y2)
  TOP.shapes(M1_TEXT).insert(RBA::DText.new(name, RBA::DTrans.new((x1 + x2) / 2, (y1 + y2) / 2)))
end

tie_x = HOLE.right + 0.25
port("S",   0.07,         0.00, 0.23,         1.00)
port("D",   0.58,         0.00, 0.74,         1.00)
port("G",   0.255,        1.29, 0.555,        1.61)
port("VDD", tie_x + 0.22, HOLE.bottom + 0.07, tie_x + 0.38, HOLE.top - 0.07)
port("VSS", OUTER.left - 0.93, HOLE.bottom + 0.07, OUTER.left - 0.77, HOLE.top - 0.07)

draw(BOUNDARY, OUTER.left - 1.2, OUTER.bottom, OUTER.right, OUTER.top)

LAYOUT.write($out)
