# ----------------------------------------------------------------------
# cell.rb  Layout set-up and drawing helpers of the row cells
# ----------------------------------------------------------------------
# A macro sets CELL_NAME and loads this file after tech/template.rb.

raise "CELL_NAME is not set before tech/cell.rb is loaded" unless defined?(CELL_NAME)

LAYOUT = RBA::Layout.new
LAYOUT.dbu = DBU
LAYOUT.technology_name = "sg13g2"
TOP = LAYOUT.create_cell(CELL_NAME)

LAYER = {}
LAYERS.each { |name, (number, datatype)| LAYER[name] = LAYOUT.layer(number, datatype) }

def draw(name, x1, y1, x2, y2)
  x1, x2 = [x1, x2].minmax
  y1, y2 = [y1, y2].minmax
  TOP.shapes(LAYER[name]).insert(RBA::DBox.new(x1, y1, x2, y2))
end

def label(name, text, x, y)
  TOP.shapes(LAYER[name]).insert(RBA::DText.new(text, RBA::DTrans.new(x, y)))
end

def port(metal, text, x1, y1, x2, y2)
  draw(metal, x1, y1, x2, y2)
  draw("#{metal}_pin", x1, y1, x2, y2)
  label("#{metal}_text", text, (x1 + x2) / 2, (y1 + y2) / 2)
end

# ----------------------------------------------------------------------
# Wires, contacts and vias
# ----------------------------------------------------------------------
CONT         = 0.16
M1_W         = 0.16
TIE_WIDTH    = 0.30                     # tub and isolated-row tie Activ
TIE_CONTACTS = [0.07, 0.41, 0.75]       # contact rows in a 1 um row

# Metal1 wires of width M1_W, hwire by its bottom edge, vwire by its centre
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

# Metal1 column joining two contacted diffusions
def join(lower, upper)
  vwire(upper[:cx], lower[:m1][1] - 0.1, upper[:m1][0] + 0.1)
  x1, x2 = [lower[:cx], upper[:cx]].minmax
  draw("Metal1", x1 - M1_W / 2, lower[:m1][1] - 0.26, x2 + M1_W / 2, lower[:m1][1])
end

# Poly contact on a flag from a gate
def flag_contact(item, x, y)
  x1, x2 = [item[:x1], x - 0.15].min, [item[:x2], x + 0.15].max
  draw("GatPoly", x1, y - 0.07, x2, y + CONT + 0.07)
  poly_contact(x, y)
end

# Via1 onto the VDD track at column x
def via1(x)
  draw("Via1",   x - 0.095, VIA_Y, x + 0.095, VIA_Y + 0.19)
  draw("Metal1", x - 0.105, VIA_Y - 0.05, x + 0.105, VIA_Y + 0.24)
end

# ----------------------------------------------------------------------
# Device chains
# ----------------------------------------------------------------------
# A chain is one Activ strip: diffusions [:d, net, width] and gates
# [:g, device], with w and l of each device from the macro's SIZE table.
# Gates are bottom-aligned in their band; a gate narrower than a contact
# pad sits in the middle of a 0.30 um pad, and a taller diffusion steps
# down 0.07 um before a shorter gate.
class Chain
  attr_reader :items, :y

  def initialize(y, x0, spec, sizes = SIZE)
    @y, @items, x = y, [], x0
    spec.each do |kind, name, width|
      item = { kind: kind, name: name }
      item[:w], width = sizes.fetch(name) if kind == :g
      item[:x1], item[:x2] = x, x + width
      @items << item
      x += width
    end
  end

  def left;  @items.first[:x1]; end
  def right; @items.last[:x2];  end
  def [](index); @items[index]; end

  def height(item)
    item[:kind] == :g ? [item[:w], 0.30].max : item[:height]
  end

  def gate_bottom(item)
    item[:w] < 0.30 ? @y + (0.30 - item[:w]) / 2 : @y
  end
end

# Contact ranges in a diffusion, from the chain's bottom edge
FULL = [0.07, 9.9]
LOW  = [0.07, 0.57]

# contacts: {diffusion index => [y1, y2, :left | :right | :center]}
def draw_chain(chain, contacts = {})
  items = chain.items
  items.each_with_index do |item, index|
    next unless item[:kind] == :d
    gates = [index > 0 ? items[index - 1] : nil, items[index + 1]]
    item[:height] = gates.compact.map { |gate| chain.height(gate) }.max
  end

  items.each_with_index do |item, index|
    if item[:kind] == :g
      bottom = chain.gate_bottom(item)
      draw("Activ",   item[:x1] - 0.07, bottom, item[:x2] + 0.07, bottom + item[:w])
      draw("GatPoly", item[:x1], bottom - 0.18, item[:x2], bottom + item[:w] + 0.18)
      item[:poly] = [bottom - 0.18, bottom + item[:w] + 0.18]
    else
      left_gate  = index > 0 ? items[index - 1] : nil
      right_gate = items[index + 1]
      x1, x2 = item[:x1], item[:x2]
      x1 += 0.07 if left_gate  && left_gate[:w]  < item[:height]
      x2 -= 0.07 if right_gate && right_gate[:w] < item[:height]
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

# Gate centre, and a poly extension of a gate
def gx(item)
  (item[:x1] + item[:x2]) / 2
end

def poly(item, y1, y2)
  draw("GatPoly", item[:x1], y1, item[:x2], y2)
end

# Gate poly from a lower gate up to the gate above it
def column(lower, upper)
  poly(lower, lower[:poly][1] - 0.1, upper[:poly][0] + 0.1)
end

# Gate poly up or down from a gate to level y
def rise(item, y)
  poly(item, item[:poly][1] - 0.1, y)
end

def drop(item, y)
  poly(item, y, item[:poly][0] + 0.1)
end

# Metal1 from a contacted diffusion down or up to level y
def down(item, y)
  vwire(item[:cx], y, item[:m1][0] + 0.1)
end

def up(item, y)
  vwire(item[:cx], item[:m1][1] - 0.1, y)
end

def same_column(upper, lower)
  raise "#{upper[:name]} is not over #{lower[:name]}" unless (upper[:x1] - lower[:x1]).abs < 1e-6
end

# ----------------------------------------------------------------------
# Frame, rails and the VDD track
# ----------------------------------------------------------------------
def draw_frame(width)
  draw("prBoundary", 0.0, 0.0, width, CELL_HEIGHT)
  port("Metal1", "VSS",  0.0, VSS_RAIL_Y - RAIL_WIDTH / 2,  width, VSS_RAIL_Y + RAIL_WIDTH / 2)
  port("Metal1", "VDDH", 0.0, VDDH_RAIL_Y - RAIL_WIDTH / 2, width, VDDH_RAIL_Y + RAIL_WIDTH / 2)
  port("Metal2", "VDD",  0.0, VDD_TRACK_Y - VDD_TRACK_WIDTH / 2, width, VDD_TRACK_Y + VDD_TRACK_WIDTH / 2)
end

# ----------------------------------------------------------------------
# Ties
# ----------------------------------------------------------------------
# Rail tie contacts sit on the inner site edges, so rows flipped about
# the rail and mirrored neighbours put theirs on exactly the same
# squares or a full site away.
def tie_row(y, width)
  draw("Activ", TIE_INSET, y - TIE_HEIGHT / 2, width - TIE_INSET, y + TIE_HEIGHT / 2)
  (1...(width / SITE_WIDTH).round).each do |site|
    x = site * SITE_WIDTH
    draw("Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)
  end
end

def draw_substrate_tie(width)
  tie_row(VSS_RAIL_Y, width)
  draw("pSD", TIE_PSD_INSET, VSS_RAIL_Y - TIE_PSD_HALF, width - TIE_PSD_INSET, VSS_RAIL_Y + TIE_PSD_HALF)
end

# The NWell reaches down to nwell_bottom, NWELL_VDDH in a row cell
def draw_nwell_tie(width, nwell_bottom = VDDH_RAIL_Y - TIE_HEIGHT / 2 - TIE_NWELL_ENCLOSURE)
  tie_row(VDDH_RAIL_Y, width)
  draw("NWell", 0.0, nwell_bottom, width, NWELL_TOP)
end

# ntap of the tub ring, left edge at x, to the VDD line; returns its column
def draw_tub_tie(x)
  column = x + TIE_WIDTH / 2
  draw("Activ", x, TUB_Y, x + TIE_WIDTH, TUB_TOP)
  TIE_CONTACTS.each { |y| draw("Cont", column - CONT / 2, TUB_Y + y, column + CONT / 2, TUB_Y + y + CONT) }
  vwire(column, TUB_Y + 0.02, VDD_LINE + M1_W)
  column
end

# ptap of the isolated PWell, left edge at x, to the VDD line and the
# VDD track; returns its column
def draw_iso_tie(x)
  column = x + TIE_WIDTH / 2
  draw("Activ", x, ISO_Y, x + TIE_WIDTH, ISO_TOP)
  draw("pSD",   x - 0.03, ISO_Y - 0.03, x + TIE_WIDTH + 0.03, ISO_TOP + 0.03)
  TIE_CONTACTS.each { |y| draw("Cont", column - CONT / 2, ISO_Y + y, column + CONT / 2, ISO_Y + y + CONT) }
  vwire(column, VDD_LINE, ISO_Y + 0.96)
  via1(column)
  column
end

# ----------------------------------------------------------------------
# Wells and implants
# ----------------------------------------------------------------------
# The tub is closed at both cell edges, so a cell alone is a full ring
def draw_tub(width)
  draw("nBuLay", 0.0, NBL_BOTTOM, width, NBL_TOP)
  tub  = RBA::Region.new(RBA::DBox.new(0.0, TUB_BOTTOM, width, NBL_TOP).to_itype(DBU))
  hole = RBA::Region.new(RBA::DBox.new(HOLE_SIDE, HOLE_BOTTOM, width - HOLE_SIDE, HOLE_TOP).to_itype(DBU))
  TOP.shapes(LAYER["NWell"]).insert(tub - hole)
end

def check_isolated_row(x1, x2, width)
  raise "isolated Activ beyond the nBuLay enclosure" if x1 < NMOSI_B - 1e-6 || x2 > width - NMOSI_B + 1e-6
end

# pSD over the PMOS chains of a band from x1 to x2
def draw_p_implant(x1, x2, y1, y2)
  draw("pSD", x1 - 0.18, y1 - 0.30, x2 + 0.18, y2 + 0.30)
end

# ----------------------------------------------------------------------
# Row cell plan
# ----------------------------------------------------------------------
def draw_plan(width)
  draw_frame(width)
  draw_substrate_tie(width)
  draw_nwell_tie(width, NWELL_VDDH)
  draw_tub(width)
end
