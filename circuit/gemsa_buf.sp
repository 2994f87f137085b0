* gemsa_buf: folded-cascode Miller buffer, used as a unity-gain follower
.subckt gemsa_buf INP INN OUT VBP VBN PD PDB AVDD VSS
* VBN and PDB are not used inside. The pins stay so that gemsa_dac and the benches keep their wiring.

* Tail
XT TD VBP AVDD AVDD sg13_lv_pmos w=180u l=2u ng=18 $ 18 units of 10/2: 18 uA at gm/ID 20; the pair's noise follows Cc, not gm1
XSWT TAIL PD TD AVDD sg13_hv_pmos w=80u l=0.45u ng=8 $ power-down switch below XT, thick oxide: 40-190 mV on, XT's drain floats off

* Input pair, well on the common source
XP1 F1 INP TAIL TAIL sg13_hv_pmos w=200u l=0.5u ng=20 $ thick oxide: no gate leakage onto TOP; 9 uA weak inversion; small Cgs on TOP, whose charge AZ freezes too
XP2 F2 INN TAIL TAIL sg13_hv_pmos w=200u l=0.5u ng=20 $ INN side, equal to XP1

* Folding sinks, degenerated
XS1 F1 VSN S1 VSS sg13_lv_nmos w=24u l=4u ng=12 $ 12 units of XSU: 9 uA from the pair + 3 uA cascode; L 4 um for low gds
XRS1 S1 VSS VSS rppd w=2u l=96.8u b=0 $ 12.6 kohm, 0.15 V at 12 uA: gm R 3-5, noise near 4kT/R; all the fold node allows
XS2 F2 VSN S2 VSS sg13_lv_nmos w=24u l=4u ng=12 $ equal to XS1
XRS2 S2 VSS VSS rppd w=2u l=96.8u b=0 $ equal to XRS1

* Sinks' bias unit
XSBP VSN VBP AVDD AVDD sg13_lv_pmos w=10u l=2u $ one VBP unit, 1 uA; source on AVDD, since XSWM's drop ran the sinks 9 % low
XSU VSN VSN SU VSS sg13_lv_nmos w=2u l=4u $ the sinks' unit, degenerated like them (VSN 0.48 V tt)
XRSU SU VSS VSS rppd w=0.5u l=97.5u b=2 $ 150 kohm in 3 legs = 12 x XRS1, 0.15 V at 1 uA
XCSU SU VSS cap_cmim w=36u l=36u $ 2 pF across XRSU: the unit's x14 common-mode noise falls above 0.5 MHz

* Cascodes
XC1 N1 VCN F1 VSS sg13_lv_nmos w=12u l=1u $ 12/1 at 3 uA: fold nodes at 0.31 V tt; 4/1 let them fall to 40 mV while slewing
XC2 G2 VCN F2 VSS sg13_lv_nmos w=12u l=1u $ equal to XC1, drives the mirror input

* PMOS mirror, degenerated
XSWM TM PD AVDD AVDD sg13_hv_pmos w=20u l=0.45u ng=2 $ power-down switch of mirror, cascode bias and XL's unit: 5-10 mV on
XT2 G2 G2 SM2 AVDD sg13_lv_pmos w=4u l=2u $ mirror input at 3 uA: small for a high pole, 8/2 added 1 uV of noise
XRM2 TM SM2 VSS rppd w=0.5u l=58u b=0 $ 30 kohm, 85 mV: raises ro 3x; 50 kohm starved XC2 at slow_cold
XT1 N1 G2 SM1 AVDD sg13_lv_pmos w=4u l=2u $ mirror output onto N1, equal to XT2
XRM1 TM SM1 VSS rppd w=0.5u l=58u b=0 $ equal to XRM2

* Cascode gate bias
XCBP VCN VBP TM AVDD sg13_lv_pmos w=10u l=2u $ one VBP unit, 1 uA; on TM so XSWM cuts it too
XCBN VCN VCN SC VSS sg13_lv_nmos w=0.8u l=6u $ diode at 1 uA, moderate inversion: VCN = cascode VGS + 0.3 V
XRSC SC VSS VSS rppd w=0.5u l=97.5u b=2 $ 150 kohm, equal to XRSU so VCN tracks the sinks' drop

* Second stage
XN OUT N1 VSS VSS sg13_hv_nmos w=110u l=1u ng=11 $ 15 uA at gm/ID 20, thick oxide; 110/1 has a quarter of 210/2's Cgg: N1 recovers fast after a slew
XL OUT VBL SLR AVDD sg13_lv_pmos w=150u l=2u ng=15 $ 15 units of XLU: 15 uA, slews Cc and XCO at about 0.3 V/us
XRL SL SLR VSS rppd w=1u l=64.4u b=0 $ 16.7 kohm, 0.25 V at 15 uA: gm R 4-5 cuts XL's noise
XLU VBL VBL SLU AVDD sg13_lv_pmos w=10u l=2u $ XL's unit, diode at 1 uA, degenerated like XL
XRLU TM SLU VSS rppd w=0.5u l=97u b=4 $ 250 kohm in 5 legs = 15 x XRL, 0.25 V at 1 uA
XCLU TM SLU cap_cmim w=13u l=13u $ 0.25 pF across XRLU: the unit's x15 noise falls above 2.5 MHz; 1 pF left VBL a slow tail after each step of OUT
XLN VBL VSN SLN VSS sg13_lv_nmos w=2u l=4u $ copy of XSU, pulls XLU's 1 uA
XRLN SLN VSS VSS rppd w=0.5u l=97.5u b=2 $ copy of XRSU
XSWL SL PD AVDD AVDD sg13_hv_pmos w=40u l=0.45u ng=4 $ power-down switch above XL: under 10 mV, frees 0.25 V for XRL

* Compensation
XRZ N1 NZ VSS rppd w=1u l=30u b=0 $ Rz 7.9 kohm, 2.4 / gm2: zero near the output pole; shorter for its noise, fast_hot keeps 64 deg
XCC NZ OUT cap_cmim w=106u l=106u $ Cc 16.8 pF: AZ loop slower, so less of the pair's noise is frozen; bottom plate on OUT; 15.9 left no noise margin beside a 15 pF XCO
XCO OUT VSS cap_cmim w=100.1u l=100.1u $ 15 pF: the output stage's noise band ends at gm2 / C(OUT); 16.5 slewed and rang past 1.5 us at slow_cold

* Power-down clamps
XPDN N1 PD VSS VSS sg13_lv_nmos w=1u l=0.13u $ second stage's gate to VSS
XPDO OUT PD VSS VSS sg13_lv_nmos w=2u l=0.13u $ OUT to VSS
XPDS VSN PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ sinks' gate line, else held by leakage alone
XPDC VCN PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ cascode gate line, likewise
XPDT TAIL PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ tail node between two off switches
XPDD TD PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ tail source's drain, likewise
XPDL VBL PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ XL's gate, likewise
XPDM TM PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ mirror's and units' supply behind XSWM: else XRM1, XRM2 and XRLU float
.ends gemsa_buf
