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
