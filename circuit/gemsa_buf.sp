* gemsa_buf: GEMSA's output buffer, a two-stage Miller amplifier used as a unity-gain follower.
* INP is VCM (the VREFL pin, 0.10 V); INN is the array's top plate TOP; OUT drives 2 pF, and the
* bottom plates in hold. Stage 1: thick-oxide PMOS pair in its own well tied to the pair's common
* source (no gate tunnelling onto TOP, R1; no body effect, R12), folded into NMOS sinks with NMOS
* cascodes and a PMOS mirror (a folded cascode: the pair keeps 0.3-0.67 V across it, and stage 1
* gains several hundred, R5). Stage 2: NMOS common source (thick oxide, weak inversion: gain ~10 even at
* OUT = 0.10 V) with a PMOS current-source load. Miller Cc (cap_cmim, 8 pF, R2) with nulling Rz (rppd).
* Why folded: with the mirror load on the pair's drains, the pair's drain sits at the output
* stage's VGS and the pair had 0.13 V left at fast_hot (stage-1 gain 24, A(0.10 V) 46 dB).
* Currents (tt): tail 18, cascode branches 2 x ~4.5, cascode bias 1, output stage 14 uA (43.7 uA with
* gemsa_bias), all mirrored from gemsa_bias's 1 uA units: VBP (PMOS, 10/2 um), VBN (NMOS, 2/4 um).
* Slew: a folded cascode delivers at most 2 x (sink - tail/2) ~ 10 uA into Cc: about 1 V/us.
* Power-down (PD high, PDB low, both at AVDD levels): thick-oxide series PMOS switches cut the tail,
* the cascode mirror and the output stage from AVDD (thin-oxide ones leak tens of nA at fast_hot),
* VBP high and VBN low (from gemsa_bias) cut the rest, the output stage's gate is held at VSS and OUT
* is pulled to VSS. PDB is not needed inside this block.
.subckt gemsa_buf INP INN OUT VBP VBN PD PDB AVDD VSS
* --- tail ---
* W/L 180/2 (18 fingers of the bias's 10/2 unit): 18 uA, gm/ID ~20, saturated from VSD ~0.1 V (R12)
XT TD VBP AVDD AVDD sg13_lv_pmos w=180u l=2u ng=18
* W/L 80/0.45 thick oxide: power-down series switch, gate PD. With its gate at VSS its source (XT's
* drain) sits one VSG up, so XT keeps 0.20 V (ss, 1.08 V; 2 x vdsat) to 0.57 V (ff) and the switch
* takes 40-190 mV. Thick oxide and below XT: in power-down XT's drain floats up to AVDD instead of
* leaking nA through its drain junction and gate (a 40/0.13 thin-oxide switch above XT passed ~10 nA)
XSWT TAIL PD TD AVDD sg13_hv_pmos w=80u l=0.45u ng=8
* --- input pair: thick oxide, well on the common source (R1, R12) ---
* W/L 400/1 (40 fingers): 9 uA, deep weak inversion (gm/ID ~22 tt, ~19 ff), VSG 0.60 V tt, 0.74 V ss
* -40 C (tail 0.84 V: XT keeps 0.20 V at 1.08 V, R12), 0.46 V ff; GBW = gm1/(2 pi Cc) needs the width;
* Cgg ~0.75 pF, mostly to the well (the tail), which follows half the signal
XP1 F1 INP TAIL TAIL sg13_hv_pmos w=400u l=1u ng=40
* W/L 400/1: INN side, equal to XP1
XP2 F2 INN TAIL TAIL sg13_hv_pmos w=400u l=1u ng=40
* --- folding sinks ---
* W/L 28/4 (14 units of the bias's 2/4): 14 uA = 9 uA from the pair + 5 uA for the cascode branch
* (sets the slew rate); L = 4 um: low gds, so ~90 % of the pair's signal current goes up the cascode
XS1 F1 VBN VSS VSS sg13_lv_nmos w=28u l=4u ng=14
* W/L 28/4: equal to XS1
XS2 F2 VBN VSS VSS sg13_lv_nmos w=28u l=4u ng=14
* --- cascodes (gate VCN) ---
* W/L 12/1: 5 uA, gm ~90 uS (1/gm << sink ro); holds the fold nodes at ~0.17-0.24 V, so the pair keeps
* 0.3-0.6 V. Wide, so that at 14 uA while slewing its VGS barely grows: with 4/1 the fold node fell to
* 40 mV at slow_cold, the sink went triode and the falling slew dropped to 0.85 V/us
XC1 N1 VCN F1 VSS sg13_lv_nmos w=12u l=1u
* W/L 12/1: equal to XC1, drives the mirror's input
XC2 G2 VCN F2 VSS sg13_lv_nmos w=12u l=1u
* --- PMOS mirror of the cascode branches ---
* W/L 20/0.45 thick oxide: power-down series switch of the mirror and the cascode bias, gate PD; 7-11 mV;
* without it the off sinks and cascodes drew ~75 nA through the mirror at fast_hot
XSWM TM PD AVDD AVDD sg13_hv_pmos w=20u l=0.45u ng=2
* W/L 8/4: mirror input at 5 uA. L = 4 um: its VSD differs from XT1's by up to 0.35 V over corners, and
* with 6/2 that alone gave -0.8 mV of systematic offset at fast_hot (-0.57 mV now; TOP's leakage
* through the open AZ switch grows with TOP - VCM); the mirror pole (~15 MHz) costs ~4 deg of PM
XT2 G2 G2 TM AVDD sg13_lv_pmos w=8u l=4u
* W/L 8/4: mirror output onto N1, equal to XT2
XT1 N1 G2 TM AVDD sg13_lv_pmos w=8u l=4u
* --- cascode gate bias ---
* W/L 10/2: one VBP unit, 1 uA; its source on TM, so that XSWM also cuts it in power-down
XCBP VCN VBP TM AVDD sg13_lv_pmos w=10u l=2u
* W/L 0.5/6: diode at 1 uA, moderate inversion: VCN = cascode VGS + ~0.2 V (0.45 V tt, 0.49 V ss, 0.41 V ff)
XCBN VCN VCN VSS VSS sg13_lv_nmos w=0.5u l=6u
* --- second stage ---
* W/L 210/2 thick oxide (21 fingers): 14 uA, gm/ID ~20, gm ~0.28 mS; low DIBL keeps gain ~14 tt, ~9 ff at
* OUT = 0.10 V; its VGS (~0.6 V) suits the folded output node
XN OUT N1 VSS VSS sg13_hv_nmos w=210u l=2u ng=21
* W/L 140/2 (14 fingers of the 10/2 unit): 14 uA load, saturated for OUT <= 0.35 V; it must exceed the
* 10 uA that Cc draws while slewing up, plus 2 pF x 1 V/us
XL SL VBP AVDD AVDD sg13_lv_pmos w=140u l=2u ng=14
* W/L 40/0.45 thick oxide: power-down series switch of the output stage, gate PD; below XL for the
* same reason as XSWT. With its gate at VSS it also cascodes XL, which keeps 0.20 V (ss) to 0.55 V (ff)
XSWL OUT PD SL AVDD sg13_hv_pmos w=40u l=0.45u ng=4
* --- compensation ---
* rppd 1 x 24 um: Rz ~6.3 kohm, above 1/gm2 (~3.6 kohm): left-half-plane zero at ~6 MHz; PM 66-94 deg.
* Longer (34 um) flattens |T| near 1 at slow_cold and the crossing jumps: keep it near 24 um
XRZ N1 NZ VSS rppd w=1u l=24u b=0
* cap_cmim 73 x 73 um: Cc = 8.0 pF (R2); bottom plate on the low-impedance OUT
XCC NZ OUT cap_cmim w=73u l=73u
* --- power-down clamps ---
* W/L 1/0.13: holds the second stage's gate at VSS in power-down
XPDN N1 PD VSS VSS sg13_lv_nmos w=1u l=0.13u
* W/L 2/0.13: pulls OUT to VSS in power-down
XPDO OUT PD VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends gemsa_buf
