* ----------------------------------------------------------------------
* dais_inv_1.cdl  Split-rail inverter with sequenced halves
* ----------------------------------------------------------------------

.SUBCKT dais_inv_1 AL AH YL YH Y VDD VDDH VSS
*.PININFO AL:I AH:I YL:O YH:O Y:O VDD:B VDDH:B VSS:B

* Low rail output
MNOUTLOW        YL            AL            VSS          VSS   sg13_lv_nmos w=1u    l=0.13u ng=1
MPOUTLOW        YL            AL            VDD          VDD   sg13_lv_pmos w=1.5u  l=0.13u ng=2

* High rail output
MPOUTHIGH       YH            AH            VDDH         VDDH  sg13_lv_pmos w=1.5u  l=0.13u ng=1
MNOUTHIGH       YH            AH            VDD          VDD   sg13_lv_nmos w=1u    l=0.13u ng=1

* Low half, node B
MNFUNCTION      node_b        AL            low_series   VSS   sg13_lv_nmos w=2u    l=0.13u ng=1
MNDELAYED       low_series    low_delayed   VSS          VSS   sg13_lv_nmos w=2u    l=0.13u ng=1
MPBIAS          node_b        AL            VDD          VDD   sg13_lv_pmos w=2u    l=0.13u ng=2
MPBIASDELAYED   node_b        low_delayed   VDD          VDD   sg13_lv_pmos w=1u    l=0.13u ng=1
MPKEEPLOW       low_series    low_delayed   VDD          VDD   sg13_lv_pmos w=1u    l=0.13u ng=1

* Low delay
MNLOWFIRST      low_inverted  AL            VSS          VSS   sg13_lv_nmos w=0.15u l=0.13u ng=1
MPLOWFIRST      low_inverted  AL            VDD          VDD   sg13_lv_pmos w=0.15u l=0.13u ng=1
MNLOWSECOND     low_delayed   low_inverted  VSS          VSS   sg13_lv_nmos w=0.15u l=0.4u  ng=1
MPLOWSECOND     low_delayed   low_inverted  VDD          VDD   sg13_lv_pmos w=0.15u l=0.4u  ng=1

* High half, node A
MPFUNCTION      node_a        AH            high_series  VDDH  sg13_lv_pmos w=3u    l=0.13u ng=2
MPDELAYED       high_series   high_delayed  VDDH         VDDH  sg13_lv_pmos w=3u    l=0.13u ng=2
MNBIAS          node_a        AH            VDD          VDD   sg13_lv_nmos w=1u    l=0.13u ng=1
MNBIASDELAYED   node_a        high_delayed  VDD          VDD   sg13_lv_nmos w=1u    l=0.13u ng=1
MNKEEPHIGH      high_series   high_delayed  VDD          VDD   sg13_lv_nmos w=1u    l=0.13u ng=1

* High delay
MNHIGHFIRST     high_inverted AH            VDD          VDD   sg13_lv_nmos w=0.15u l=0.13u ng=1
MPHIGHFIRST     high_inverted AH            VDDH         VDDH  sg13_lv_pmos w=0.15u l=0.13u ng=1
MNHIGHSECOND    high_delayed  high_inverted VDD          VDD   sg13_lv_nmos w=0.15u l=0.4u  ng=1
MPHIGHSECOND    high_delayed  high_inverted VDDH         VDDH  sg13_lv_pmos w=0.15u l=0.4u  ng=1

* Cascode
MNSTACK         Y             VDD           node_b       VSS   sg13_lv_nmos w=2u    l=0.13u ng=1
MPSTACK         Y             VDD           node_a       VDDH  sg13_lv_pmos w=3u    l=0.13u ng=2

.ENDS dais_inv_1
