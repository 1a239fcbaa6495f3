* ----------------------------------------------------------------------
* dais_nor2_1.cdl  Split-rail two-input NOR with sequenced halves
* ----------------------------------------------------------------------

.SUBCKT dais_nor2_1 AL AH BL BH YL YH Y VDD VDDH VSS
*.PININFO AL:I AH:I BL:I BH:I YL:O YH:O Y:O VDD:B VDDH:B VSS:B

* Low rail output
* YL and YH are buffered from the first delay stage, because a NOR on the
* input pins overshoots its rail by over 0.3 V when both inputs switch in 20 ps.
MNLOWOR           low_or             low_inverted   VSS                VSS   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
MPLOWOR           low_or             low_inverted   VDD                VDD   sg13_lv_pmos  w=0.45u  l=0.13u  ng=1
MNOUTLOW          YL                 low_or         VSS                VSS   sg13_lv_nmos  w=1u     l=0.13u  ng=1
MPOUTLOW          YL                 low_or         VDD                VDD   sg13_lv_pmos  w=1.5u   l=0.13u  ng=2

* High rail output
MPHIGHOR          high_or            high_inverted  VDDH               VDDH  sg13_lv_pmos  w=0.45u  l=0.13u  ng=1
MNHIGHOR          high_or            high_inverted  VDD                VDD   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
MPOUTHIGH         YH                 high_or        VDDH               VDDH  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1
MNOUTHIGH         YH                 high_or        VDD                VDD   sg13_lv_nmos  w=1u     l=0.13u  ng=1

* Low half, node B
* One source-bias PMOS on low_or replaces the series pair on AL and BL,
* whose middle node is kicked past VDD when both inputs switch together.
MNFUNCTIONA       node_b             AL             low_series         VSS   sg13_lv_nmos  w=0.75u  l=0.13u  ng=1
MNFUNCTIONB       node_b             BL             low_series         VSS   sg13_lv_nmos  w=0.75u  l=0.13u  ng=1
MNDELAYED         low_series         low_delayed    VSS                VSS   sg13_lv_nmos  w=2u     l=0.13u  ng=1
MPBIAS            node_b             low_or         VDD                VDD   sg13_lv_pmos  w=1u     l=0.13u  ng=1
MPBIASDELAYED     node_b             low_delayed    VDD                VDD   sg13_lv_pmos  w=1u     l=0.13u  ng=1
MPKEEPLOW         low_series         low_delayed    VDD                VDD   sg13_lv_pmos  w=1u     l=0.13u  ng=1

* Low delay
MPLOWFIRSTA       low_first_middle   AL             VDD                VDD   sg13_lv_pmos  w=0.4u   l=0.13u  ng=1
MPLOWFIRSTB       low_inverted       BL             low_first_middle   VDD   sg13_lv_pmos  w=0.25u  l=0.13u  ng=1
MNLOWFIRSTA       low_inverted       AL             VSS                VSS   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
MNLOWFIRSTB       low_inverted       BL             VSS                VSS   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
MNHOLDLOWFIRST    low_first_middle   AL             VSS                VSS   sg13_lv_nmos  w=0.2u   l=0.13u  ng=1
MNLOWSECOND       low_delayed        low_inverted   VSS                VSS   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
MPLOWSECOND       low_delayed        low_inverted   VDD                VDD   sg13_lv_pmos  w=0.15u  l=0.8u   ng=1

* High half, node A
MPFUNCTIONA       node_a             AH             high_middle        VDDH  sg13_lv_pmos  w=0.75u  l=0.13u  ng=1
MPFUNCTIONB       high_middle        BH             high_series        VDDH  sg13_lv_pmos  w=0.75u  l=0.13u  ng=1
MPDELAYED         high_series        high_delayed   VDDH               VDDH  sg13_lv_pmos  w=4u     l=0.13u  ng=3
MNBIASA           node_a             AH             VDD                VDD   sg13_lv_nmos  w=1u     l=0.13u  ng=1
MNBIASB           node_a             BH             VDD                VDD   sg13_lv_nmos  w=1u     l=0.13u  ng=1
MNBIASDELAYED     node_a             high_delayed   VDD                VDD   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
MNKEEPHIGH        high_series        high_delayed   VDD                VDD   sg13_lv_nmos  w=1u     l=0.13u  ng=1

* Middle node holders
* MNKEEPHIGHMIDDLE is wide for its drain capacitance, which limits the rise
* of high_middle above VDDH when both function gates rise together.
MNKEEPHIGHMIDDLE  high_middle        high_delayed   VDD                VDD   sg13_lv_nmos  w=3u     l=0.13u  ng=3
MNHOLDHIGHMIDDLE  high_middle        BH             VDD                VDD   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1

* High delay
MNHIGHFIRSTA      high_inverted      AH             VDD                VDD   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
MNHIGHFIRSTB      high_inverted      BH             VDD                VDD   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
MPHIGHFIRSTA      high_first_middle  AH             VDDH               VDDH  sg13_lv_pmos  w=0.4u   l=0.13u  ng=1
MPHIGHFIRSTB      high_inverted      BH             high_first_middle  VDDH  sg13_lv_pmos  w=0.25u  l=0.13u  ng=1
MNHOLDHIGHFIRST   high_first_middle  AH             VDD                VDD   sg13_lv_nmos  w=0.2u   l=0.13u  ng=1
MNHIGHSECOND      high_delayed       high_inverted  VDD                VDD   sg13_lv_nmos  w=0.15u  l=0.6u   ng=1
MPHIGHSECOND      high_delayed       high_inverted  VDDH               VDDH  sg13_lv_pmos  w=1u     l=0.13u  ng=1

* Cascode
MNSTACK           Y                  VDD            node_b             VSS   sg13_lv_nmos  w=2u     l=0.13u  ng=1
MPSTACK           Y                  VDD            node_a             VDDH  sg13_lv_pmos  w=4u     l=0.13u  ng=3

.ENDS dais_nor2_1
