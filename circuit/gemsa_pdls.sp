* gemsa_pdls: PD from DVDD to AVDD levels, with no static current
.subckt gemsa_pdls PD PDA PDBA AVDD DVDD VSS

* Input inverter on DVDD
XINN PDBD PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: small, one 1 um gate to drive
XINP PDBD PD DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: 2x n for even edges

* Cross-coupled pair on AVDD
XN1 X PD VSS VSS sg13_lv_nmos w=1u l=0.13u $ pull-down of X (PD high): 1/0.13 beats the 0.3/0.5 p
XN2 Y PDBD VSS VSS sg13_lv_nmos w=1u l=0.13u $ pull-down of Y (PD low): as XN1
XP1 X Y AVDD AVDD sg13_lv_pmos w=0.3u l=0.5u $ weak cross-coupled p: lets the n win at DVDD 1.08, AVDD 1.32
XP2 Y X AVDD AVDD sg13_lv_pmos w=0.3u l=0.5u $ weak cross-coupled p: as XP1

* Output inverters on AVDD
XOAN PDA X VSS VSS sg13_hv_nmos w=2u l=0.45u $ PDA = PD: n pulls PDA low when active; 0.2 pF in a few ns
XOAP PDA X AVDD AVDD sg13_hv_pmos w=4u l=0.45u $ p pulls PDA to AVDD in power-down; 2x n
XOBN PDBA Y VSS VSS sg13_hv_nmos w=1u l=0.45u $ PDBA = not PD: smaller load (bias pull-up gate)
XOBP PDBA Y AVDD AVDD sg13_hv_pmos w=2u l=0.45u $ p: 2x n
.ends gemsa_pdls
