* gemsa_pdls: GEMSA's power-down level shifter. PD (the macro's pin, DVDD levels, 1 = power down)
* becomes PDA (= PD) and PDBA (= not PD) at AVDD levels, which drive the power-down switches of the
* buffer and the bias (about 0.2 pF of gates and wire on PDA, less on PDBA). It acts at once, with no
* clock, and draws no static current (R7): AVDD and DVDD may each be anywhere in 1.08 to 1.32 V, so
* no AVDD gate may sit at a DVDD level.
*
* An input inverter on DVDD makes PDBD = not PD; PD and PDBD drive the NMOS pull-downs of a
* cross-coupled PMOS pair on AVDD, whose nodes (X = not PD, Y = PD) swing rail to rail at AVDD; an
* output inverter on AVDD buffers each node. In either state every gate sits at a rail of its own
* supply, so only leakage flows.
* Ratio: the pull-down (gate at DVDD, as low as 1.08 V) must overcome the cross-coupled PMOS (source
* at AVDD, as high as 1.32 V) at slow_cold: 1/0.13 n against 0.3/0.5 p, about 13:1 in W/L before
* the mobility ratio. Output inverters use thick-oxide devices: in power-down their off devices
* hold AVDD for the whole sleep, and thick oxide cuts their leakage at fast_hot at no cost that
* matters (PD's edges may take tens of ns).
* Measured in a transient (PD stepped through 100 ohm, 250 fF on PDA, 50 fF on PDBA): static
* current, settled, at fast_hot (ff, 85 C) 2.1 nA
* from AVDD and 0.9 / 3.5 nA from DVDD (active / power-down) at (AVDD, DVDD) = (1.32, 1.08) V, and
* 1.9 nA and 1.3 / 4.3 nA at (1.08, 1.32) V: leakage only. Delay at slow_cold (ss, -40 C),
* 1.08 / 1.08 V: PD to PDA 7.4 ns rising, 3.7 ns falling; PD to PDBA 2.2 / 3.2 ns.
.subckt gemsa_pdls PD PDA PDBA AVDD DVDD VSS
* --- input inverter on DVDD ---
XINN PDBD PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: small, one 1 um gate to drive
XINP PDBD PD DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: 2x n for even edges
* --- cross-coupled pair on AVDD ---
XN1 X PD VSS VSS sg13_lv_nmos w=1u l=0.13u $ pull-down of X (PD high): 1/0.13 beats the 0.3/0.5 p
XN2 Y PDBD VSS VSS sg13_lv_nmos w=1u l=0.13u $ pull-down of Y (PD low): as XN1
XP1 X Y AVDD AVDD sg13_lv_pmos w=0.3u l=0.5u $ weak cross-coupled p: lets the n win at DVDD 1.08, AVDD 1.32
XP2 Y X AVDD AVDD sg13_lv_pmos w=0.3u l=0.5u $ weak cross-coupled p: as XP1
* --- output inverters on AVDD ---
XOAN PDA X VSS VSS sg13_hv_nmos w=2u l=0.45u $ PDA = PD: n pulls PDA low when active; 0.2 pF in a few ns
XOAP PDA X AVDD AVDD sg13_hv_pmos w=4u l=0.45u $ p pulls PDA to AVDD in power-down; 2x n
XOBN PDBA Y VSS VSS sg13_hv_nmos w=1u l=0.45u $ PDBA = not PD: smaller load (bias pull-up gate)
XOBP PDBA Y AVDD AVDD sg13_hv_pmos w=2u l=0.45u $ p: 2x n
.ends gemsa_pdls
