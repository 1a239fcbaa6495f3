* ----------------------------------------------------------------------
* dais_inv_1.cdl  Split-rail inverter with sequenced halves
* ----------------------------------------------------------------------

.SUBCKT dais_inv_1 AL AH YL YH Y VDD VDDH VSS
*.PININFO AL:I AH:I YL:O YH:O Y:O VDD:B VDDH:B VSS:B

* Low half
MNFUNCTION      YL            AL            low_series   VSS   sg13_lv_nmos w=2u    l=0.13u ng=1
MNDELAYED       low_series    low_delayed   VSS          VSS   sg13_lv_nmos w=2u    l=0.13u ng=1
MPBIAS          YL            AL            VDD          VDD   sg13_lv_pmos w=1u    l=0.13u ng=1
MPBIASDELAYED   YL            low_delayed   VDD          VDD   sg13_lv_pmos w=1u    l=0.13u ng=1

* Low delay
MNLOWFIRST      low_inverted  AL            VSS          VSS   sg13_lv_nmos w=0.15u l=0.13u ng=1
MPLOWFIRST      low_inverted  AL            VDD          VDD   sg13_lv_pmos w=0.15u l=0.13u ng=1
MNLOWSECOND     low_delayed   low_inverted  VSS          VSS   sg13_lv_nmos w=0.3u  l=0.5u  ng=1
MPLOWSECOND     low_delayed   low_inverted  VDD          VDD   sg13_lv_pmos w=0.3u  l=0.5u  ng=1

* High half
MPFUNCTION      YH            AH            high_series  VDDH  sg13_lv_pmos w=3u    l=0.13u ng=1
MPDELAYED       high_series   high_delayed  VDDH         VDDH  sg13_lv_pmos w=3u    l=0.13u ng=1
MNBIAS          YH            AH            VDD          VDD   sg13_lv_nmos w=1u    l=0.13u ng=1
MNBIASDELAYED   YH            high_delayed  VDD          VDD   sg13_lv_nmos w=1u    l=0.13u ng=1

* High delay
MNHIGHFIRST     high_inverted AH            VDD          VDD   sg13_lv_nmos w=0.15u l=0.13u ng=1
MPHIGHFIRST     high_inverted AH            VDDH         VDDH  sg13_lv_pmos w=0.15u l=0.13u ng=1
MNHIGHSECOND    high_delayed  high_inverted VDD          VDD   sg13_lv_nmos w=0.3u  l=0.5u  ng=1
MPHIGHSECOND    high_delayed  high_inverted VDDH         VDDH  sg13_lv_pmos w=0.3u  l=0.5u  ng=1

* Cascode
MNSTACK         Y             VDD           YL           VSS   sg13_lv_nmos w=2u    l=0.13u ng=1
MPSTACK         Y             VDD           YH           VDDH  sg13_lv_pmos w=3u    l=0.13u ng=1

.ENDS dais_inv_1
