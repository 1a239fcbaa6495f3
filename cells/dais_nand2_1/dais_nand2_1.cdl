* ----------------------------------------------------------------------
* dais_nand2_1.cdl  Split-rail two-input NAND with sequenced halves
* ----------------------------------------------------------------------

.SUBCKT dais_nand2_1 AL AH BL BH YL YH Y VDD VDDH VSS
*.PININFO AL:I AH:I BL:I BH:I YL:O YH:O Y:O VDD:B VDDH:B VSS:B

* Low rail output
MNLOWAND          low_and            low_inverted   VSS                VSS   sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
MPLOWAND          low_and            low_inverted   VDD                VDD   sg13_lv_pmos  w=0.45u  l=0.13u  ng=1
MNOUTLOW          YL                 low_and        VSS                VSS   sg13_lv_nmos  w=1u     l=0.13u  ng=1
MPOUTLOW          YL                 low_and        VDD                VDD   sg13_lv_pmos  w=1.5u   l=0.13u  ng=2

* High rail output
MPHIGHAND         high_and           high_inverted  VDDH               VDDH  sg13_lv_pmos  w=0.45u  l=0.13u  ng=1
MNHIGHAND         high_and           high_inverted  VDD                VDD   sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
MPOUTHIGH         YH                 high_and       VDDH               VDDH  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1
MNOUTHIGH         YH                 high_and       VDD                VDD   sg13_lv_nmos  w=1u     l=0.13u  ng=1

* Low half, node B
MNFUNCTIONA       node_b             AL             low_middle         VSS   sg13_lv_nmos  w=1u     l=0.13u  ng=1
MNFUNCTIONB       low_middle         BL             low_series         VSS   sg13_lv_nmos  w=1u     l=0.13u  ng=1
MNDELAYED         low_series         low_delayed    VSS                VSS   sg13_lv_nmos  w=2u     l=0.13u  ng=1
MPBIASA           node_b             AL             VDD                VDD   sg13_lv_pmos  w=0.75u  l=0.13u  ng=1
MPBIASB           node_b             BL             VDD                VDD   sg13_lv_pmos  w=0.75u  l=0.13u  ng=1
MPKEEPLOW         low_series         low_delayed    VDD                VDD   sg13_lv_pmos  w=1u     l=0.13u  ng=1
MPKEEPLOWMIDDLE   low_middle         low_delayed    VDD                VDD   sg13_lv_pmos  w=1u     l=0.13u  ng=1
MPHOLDLOWMIDDLE   low_middle         BL             VDD                VDD   sg13_lv_pmos  w=2u     l=0.13u  ng=2

* Low delay window holder
MPWINDOWINVERTED  low_window         low_inverted   VDD                VDD   sg13_lv_pmos  w=2u     l=0.13u  ng=2
MPWINDOWDELAYED   node_b             low_delayed    low_window         VDD   sg13_lv_pmos  w=2u     l=0.13u  ng=2

* Low delay
MNLOWFIRSTA       low_inverted       AL             low_first_middle   VSS   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
MNLOWFIRSTB       low_first_middle   BL             VSS                VSS   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
MPLOWFIRSTA       low_inverted       AL             VDD                VDD   sg13_lv_pmos  w=0.6u   l=0.13u  ng=1
MPLOWFIRSTB       low_inverted       BL             VDD                VDD   sg13_lv_pmos  w=0.6u   l=0.13u  ng=1
MPHOLDLOWFIRST    low_first_middle   BL             VDD                VDD   sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
MNLOWSECOND       low_delayed        low_inverted   VSS                VSS   sg13_lv_nmos  w=0.8u   l=0.13u  ng=1
MPLOWSECOND       low_delayed        low_inverted   VDD                VDD   sg13_lv_pmos  w=0.15u  l=0.4u   ng=1

* High half, node A
MPFUNCTIONA       node_a             AH             high_series        VDDH  sg13_lv_pmos  w=1u     l=0.13u  ng=1
MPFUNCTIONB       node_a             BH             high_series        VDDH  sg13_lv_pmos  w=1u     l=0.13u  ng=1
MPDELAYED         high_series        high_delayed   VDDH               VDDH  sg13_lv_pmos  w=3u     l=0.13u  ng=2
MNBIAS            node_a             high_and       VDD                VDD   sg13_lv_nmos  w=1u     l=0.13u  ng=1
MNBIASDELAYED     node_a             high_delayed   VDD                VDD   sg13_lv_nmos  w=1u     l=0.13u  ng=1
MNKEEPHIGH        high_series        high_delayed   VDD                VDD   sg13_lv_nmos  w=1u     l=0.13u  ng=1

* High delay
MPHIGHFIRSTA      high_inverted      AH             VDDH               VDDH  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
MPHIGHFIRSTB      high_inverted      BH             VDDH               VDDH  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
MNHIGHFIRSTA      high_inverted      AH             high_first_middle  VDD   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
MNHIGHFIRSTB      high_first_middle  BH             VDD                VDD   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
MPHOLDHIGHFIRST   high_first_middle  BH             VDDH               VDDH  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
MNHIGHSECOND      high_delayed       high_inverted  VDD                VDD   sg13_lv_nmos  w=0.15u  l=0.4u   ng=1
MPHIGHSECOND      high_delayed       high_inverted  VDDH               VDDH  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1

* Cascode
MNSTACK           Y                  VDD            node_b             VSS   sg13_lv_nmos  w=2u     l=0.13u  ng=1
MPSTACK           Y                  VDD            node_a             VDDH  sg13_lv_pmos  w=4u     l=0.13u  ng=4

.ENDS dais_nand2_1
