# dais-stack

dais-stack is a standard-cell library for IHP SG13G2 in which only 1.2 V sg13_lv devices carry 2.4 V signals. Every logic signal between 0 V and VDDH is carried as a pair of rails, a low rail between VSS and VDD and a high rail between VDD and VDDH, and each gate drives a full-swing cascode output as well. The library's product is a PVT-compensated 2.4 V pad driver built from its own row cells and blocks.

## 1 Cells

The cells below are built from source today. The remaining cells of the library stand in signoff/pending until they are built.

| cell | function | layout | datasheet |
|---|---|---|---|
| dais_inv_1 | Y = !A on both rails and the full-swing output | cells/dais_inv_1/dais_inv_1.rb | doc/datasheets/dais_inv_1.md |
| dais_lci_1 | YL = YH = A, a full-swing input split into a rail pair | cells/dais_lci_1/dais_lci_1.rb | doc/datasheets/dais_lci_1.md |
| dais_nand2_1 | Y = !(A & B) on both rails and the full-swing output | cells/dais_nand2_1/dais_nand2_1.rb | doc/datasheets/dais_nand2_1.md |
| dais_nor2_1 | Y = !(A \| B) on both rails and the full-swing output | cells/dais_nor2_1/dais_nor2_1.rb | doc/datasheets/dais_nor2_1.md |
| dais_tap | substrate tie to VSS and VDDH NWell tie to VDDH | cells/dais_tap/dais_tap.rb | cells/dais_tap/dais_tap.md |

## 2 Building and testing

The main job sets up the machine and builds every view (GDS, LEF, the extracted netlists, the characterisation data at tt and ss, Liberty, Verilog and the routed block):

    sh tools/setup.sh && make -j"$(nproc)" views

The tests are set up and run by:

    sh tools/setup.sh && make test

`.ci/run` runs both, then `signoff run` on each configuration in signoff/ (signoff/dais.toml at tt and ss, signoff/dais_ff.toml at ff), the two side by side, and prints signoff/pending. Each configuration includes its locked limits file (signoff/dais.limits.toml and signoff/dais_ff.limits.toml), which are copies of the project's lock and are never edited here.

## 3 Tools

The project needs the following tools on the machine, which tools/setup.sh checks for but does not install: KLayout with its Python module, ngspice, Magic, Netgen, Icarus Verilog, Ruby, OpenROAD, OpenSTA, the IHP SG13G2 PDK under PDK_ROOT and the sign-off command `signoff`. The Python packages are listed in requirements.txt and installed by tools/setup.sh. The Liberty files are rendered with jinja2 and read back with liberty-parser.

`signoff run signoff/dais.toml` is the sign-off of the library. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed items that are all listed with their reasons in signoff/pending, and it is not signed off. A row whose reason starts with 'tool:' marks a place where the sign-off command cannot serve the design, and names the project's own check that stands in.

## 4 Repository

The repository is laid out as follows.

| folder | contents |
|---|---|
| tech/ | template constants, the Ruby file generated from them, the shared layout helpers, the site LEF |
| cells/NAME/ | schematic (CDL), layout macro (KLayout Ruby) and datasheet source of each cell |
| dais/ | Python package with the layout driver, the LEF, Liberty and Verilog writers, the SPICE and raw readers, the characterisation harness, the stress analysis, the stress bench and the schematic sweep |
| benches/ | ngspice decks and bench drivers |
| signoff/ | sign-off configurations, the locked limits file and the pending list |
| lef/, lib/, verilog/ | committed views, each with a header naming its generator |
| block/ | the block of the row cells: netlist generator, SDC, OpenROAD flow, GDS merge and OpenSTA script |
| doc/ | design review table, bench results, block figures and sign-off run times |
| tests/ | pytest suites, own inputs in tests/cases/, files from elsewhere in tests/fixtures/, deliberate bug patches in tests/faults/ |
