.. ----------------------------------------------------------------------
.. tub_probe.rst  Bias tub probe, DRC and LVS results
.. ----------------------------------------------------------------------

Bias tub probe
==============

1 Design
--------

The tub probe is the smallest layout that holds one bias tub of the dais row cells. It contains one isolated NMOS (kit nmos PCell, W = 1 um, L = 0.13 um) with a ptap1 beside its source in the isolated PWell, an NWell ring with its ntap1, an nBuLay under the whole tub, and a ptap1 to the substrate outside the tub. The layout is tests/cases/tub_probe/tub_probe.rb and the schematic is tests/cases/tub_probe/tub_probe.cdl.

The geometry below is given relative to the isolated Activ (the NMOS and its ptap1, 1.40 um by 1.00 um).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Item
     - Value (um)
     - Layer
   * - nBuLay beyond the isolated Activ
     - 1.60
     - nBuLay (32/0)
   * - Gap from the isolated Activ to the NWell ring
     - 0.50
     - NWell (31/0)
   * - NWell ring width
     - 1.10
     - NWell (31/0)
   * - ntap1 in the ring (0.6 by 2.0)
     - 0.25 from both ring edges
     - Activ (1/0)
   * - Substrate ptap1 beyond the nBuLay
     - 0.70
     - Activ (1/0)

The ptap1 of the isolated PWell is strapped in Metal1 to the ntap1 of the ring, so the NMOS body is on the tub's VDD net, as in every row cell. The ports are S, D, G, VDD and VSS, each labelled on Metal1.

2 Commands
----------

The probe was built and checked on 2026-12-22 with the following commands, run from the repository root with PDK_ROOT and PDK set and KLAYOUT_PATH pointing to $PDK_ROOT/ihp-sg13g2/libs.tech/klayout.

.. code-block:: sh

   klayout -zz -rd root=. -rd out=build/probe/tub_probe.gds \
       -r tests/cases/tub_probe/tub_probe.rb
   python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
       --path=build/probe/tub_probe.gds --run_dir=build/probe/drc \
       --topcell=tub_probe --mp=1 --no_density
   signoff run build/probe/probe.toml --only drc,lvs -v
   signoff extract build/probe/probe.toml tub_probe

The configuration build/probe/probe.toml is a scratch file that is not committed. It includes signoff/dais.limits.toml and lists the probe as its one cell with ``row = false``, its layout at build/probe/{cell}.gds, its schematic at tests/cases/tub_probe/{cell}.cdl and its ports in the order S D G VDD VSS.

3 Results
---------

The results of these runs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Check
     - Result
   * - Kit KLayout DRC deck (main and maximal rule sets, density rules off)
     - 0 errors
   * - signoff drc
     - pass, no violation (antenna rules are not run)
   * - signoff lvs
     - pass, 1 device and 5 ports match
   * - Extracted body net
     - VDD (``X0 D G S VDD sg13_lv_nmos ... w=1u l=0.13u``)

The extracted netlist build/extracted/tub_probe.spice places the body of the NMOS on VDD, which is the net of the ring's ntap1 and of the strap. Magic therefore extracts the isolated PWell as a node of its own and joins it to VDD only through the drawn Metal1 strap.

Two further runs on the same date show that LVS can tell the tub from the substrate. In the first, the probe was drawn without the strap and with the isolated PWell tie brought out as a sixth port B. signoff lvs passed with 6 ports, and the extracted body was on B, apart from both VDD and VSS. In the second, a copy of the schematic under build/ placed the body on VSS. signoff lvs failed with the message that port VDD has one sg13_lv_nmos body too many in the layout and port VSS one too few.

Signoff's Magic and netgen extraction serves the tub as it is, so the kit's KLayout LVS deck was not run on the probe.
