* ----------------------------------------------------------------------
* dais_lci_1.cdl  Copy of the converter schematic at commit f5ca976,
* whose rails switch about half an A edge apart
* ----------------------------------------------------------------------

.SUBCKT dais_lci_1 A YL YH VDD VDDH VSS
*.PININFO A:I YL:O YH:O VDD:B VDDH:B VSS:B

* Pass devices
* A must rise and fall in 300 ps or more (full ramp). On an edge under
* about 240 ps at ss a pass device holds more than its drain-source
* limit before the keeper finishes the rail.
MNPASS          A             VDD           low_rail     VSS   sg13_lv_nmos w=6u    l=0.13u ng=3
MPPASS          A             VDD           high_rail    VDDH  sg13_lv_pmos w=12u   l=0.13u ng=8

* Low keeper
* Both sense inverters are skewed, so each keeper turns on while its rail
* is still a threshold short of VDD.
MNLOWSENSE      low_inverted  low_rail      VSS          VSS   sg13_lv_nmos w=1u    l=0.13u ng=1
MPLOWSENSE      low_inverted  low_rail      VDD          VDD   sg13_lv_pmos w=0.15u l=0.13u ng=1
MPKEEPLOW       low_rail      low_inverted  VDD          VDD   sg13_lv_pmos w=0.45u l=0.13u ng=1

* High keeper
MPHIGHSENSE     high_inverted high_rail     VDDH         VDDH  sg13_lv_pmos w=3u    l=0.13u ng=2
MNHIGHSENSE     high_inverted high_rail     VDD          VDD   sg13_lv_nmos w=0.15u l=0.13u ng=1
MNKEEPHIGH      high_rail     high_inverted VDD          VDD   sg13_lv_nmos w=0.6u  l=0.13u ng=1

* Low rail output
MNLOWBUFFER     low_buffer    low_rail      VSS          VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1
MPLOWBUFFER     low_buffer    low_rail      VDD          VDD   sg13_lv_pmos w=0.15u l=0.13u ng=1
MNOUTLOW        YL            low_buffer    VSS          VSS   sg13_lv_nmos w=1u    l=0.13u ng=1
MPOUTLOW        YL            low_buffer    VDD          VDD   sg13_lv_pmos w=1.5u  l=0.13u ng=2

* High rail output
MPHIGHBUFFER    high_buffer   high_rail     VDDH         VDDH  sg13_lv_pmos w=0.3u  l=0.13u ng=1
MNHIGHBUFFER    high_buffer   high_rail     VDD          VDD   sg13_lv_nmos w=0.15u l=0.13u ng=1
MPOUTHIGH       YH            high_buffer   VDDH         VDDH  sg13_lv_pmos w=1.5u  l=0.13u ng=1
MNOUTHIGH       YH            high_buffer   VDD          VDD   sg13_lv_nmos w=1u    l=0.13u ng=1

.ENDS dais_lci_1
