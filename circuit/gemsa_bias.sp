* gemsa_bias: 1 uA reference diodes and the VBP unit of the buffer's mirrors
.subckt gemsa_bias IBIAS VBP VBN PD PDB AVDD VSS

* Reference path
XMS IBIAS PD NB2 AVDD sg13_lv_pmos w=2u l=1u $ series switch, PMOS for the 0.5-0.7 V pin; L 1 um: 2/0.13 leaked 7 nA in power-down
XMDC NB2 NB2 VBN VSS sg13_lv_nmos w=8u l=2u $ upper diode, 1 uA: wide so the pin stays low; NB2 biases XMC
XMD VBN VBN VSS VSS sg13_lv_nmos w=2u l=4u $ lower diode, 1 uA: 2/4 like the buffer's NMOS units, weak inversion

* VBP branch
XMN NM VBN VSS VSS sg13_lv_nmos w=2u l=4u $ copy of XMD, 1 uA
XMC NC NB2 NM VSS sg13_lv_nmos w=8u l=2u $ cascode, copy of XMDC: XMN's drain at VBN, an exact copy despite low ro
XMSW NC PD VBP AVDD sg13_lv_pmos w=2u l=1u $ series switch: without it the off NMOS pair leaked 6 nA at fast_hot
XMP VBP VBP AVDD AVDD sg13_lv_pmos w=10u l=2u $ PMOS unit, 1 uA at gm/ID 20; repeated in the buffer

* Power-down clamps
XMPU VBP PDB AVDD AVDD sg13_lv_pmos w=1u l=0.13u $ VBP to AVDD: tail, load and cascode bias off
XMPD VBN PD VSS VSS sg13_lv_nmos w=1u l=0.13u $ VBN to VSS: VBP branch off
XMPC NC PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ NC to VSS: else held between two off devices by leakage alone
.ends gemsa_bias
