* gemsa_bias: GEMSA's bias. The 1 uA reference that an outside source on AVDD pushes into IBIAS
* flows through a series switch into two stacked NMOS diodes. The lower diode's gate is VBN, the
* gate bias of the buffer's NMOS current sinks (multiples of the 2/4 um unit). A copy of the lower
* diode, cascoded by a copy of the upper one (so its drain sits at VBN like the diode's), pulls 1 uA
* from a PMOS diode unit, whose gate is VBP: the buffer's PMOS tail, output-stage load and cascode
* bias branch are multiples of that 10/2 um unit.
* Power-down (PD high, PDB low, both at AVDD levels): the series switch opens IBIAS, so the outside
* source stops (R6); VBP is pulled to AVDD and VBN to VSS, so every mirror in the buffer is off.
* Current at tt: 1 uA reference + 1 uA VBP branch = 2 uA from AVDD.
.subckt gemsa_bias IBIAS VBP VBN PD PDB AVDD VSS
* --- reference path ---
* W/L 2/1 PMOS: series switch, gate PD (low when active, VSG 0.5-0.7 V); opens IBIAS in power-down (R6).
* A PMOS because the pin sits 0.5-0.7 V up: an NMOS with its gate at 1.08 V starved the reference at
* slow_cold. L = 1 um: a 2/0.13 switch let the outside source push ~7 nA in power-down at fast_hot.
* The outside source keeps 0.36 V across it at slow_cold (AVDD 1.08 V)
XMS IBIAS PD NB2 AVDD sg13_lv_pmos w=2u l=1u
* W/L 8/2: upper diode at 1 uA, wide so that the pin stays low; NB2 = VBN + VGS is the cascode bias of XMC
XMDC NB2 NB2 VBN VSS sg13_lv_nmos w=8u l=2u
* W/L 2/4: lower diode at 1 uA, the unit of the buffer's sinks; weak inversion, VBN 0.31 V tt (0.24-0.37 V)
XMD VBN VBN VSS VSS sg13_lv_nmos w=2u l=4u
* --- VBP branch ---
* W/L 2/4: copy of XMD, sinks 1 uA for the PMOS unit
XMN NM VBN VSS VSS sg13_lv_nmos w=2u l=4u
* W/L 8/2: cascode on NB2, copy of XMDC: holds XMN's drain at VBN, so the copy is exact (lv NMOS ro is low)
XMC NC NB2 NM VSS sg13_lv_nmos w=8u l=2u
* W/L 2/1 PMOS: series switch, gate PD (VSG = VBP, 0.6-1.0 V, when active). In power-down VBP sits
* at AVDD and the off NMOS pair below it still passed ~6 nA at fast_hot (long lv NMOS leak at VGS = 0)
XMSW NC PD VBP AVDD sg13_lv_pmos w=2u l=1u
* W/L 10/2: PMOS diode unit at 1 uA, gm/ID ~20 (weak inversion, vdsat ~0.1 V); the buffer repeats it
XMP VBP VBP AVDD AVDD sg13_lv_pmos w=10u l=2u
* --- power-down clamps ---
* W/L 1/0.13: pulls VBP to AVDD when PDB is low: tail, output load and cascode bias off
XMPU VBP PDB AVDD AVDD sg13_lv_pmos w=1u l=0.13u
* W/L 1/0.13: pulls VBN to VSS when PD is high: sinks and the VBP branch off
XMPD VBN PD VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends gemsa_bias
