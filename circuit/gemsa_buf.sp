* gemsa_buf: GEMSA's output buffer, a two-stage Miller amplifier used as a unity-gain follower.
* INP is VCM (the VREFL pin, 0.10 V); INN is the array's top plate TOP; OUT drives 2 pF, and the
* bottom plates in hold. Stage 1: thick-oxide PMOS pair in its own well tied to the pair's common
* source (no gate tunnelling onto TOP, R1; no body effect, R12), folded into degenerated NMOS sinks with
* NMOS cascodes and a degenerated PMOS mirror (a folded cascode: the pair keeps 0.23-0.58 V across it,
* and stage 1 gains several hundred, R5). Stage 2: NMOS common source (thick oxide, weak inversion: gain
* ~10 even at OUT = 0.10 V) with a degenerated PMOS current-source load. Miller Cc (cap_cmim, 13.5 pF, R2)
* with nulling Rz (rppd), and 10 pF from OUT to VSS inside the block.
* Why folded: with the mirror load on the pair's drains, the pair's drain sits at the output
* stage's VGS and the pair had 0.13 V left at fast_hot (stage-1 gain 24, A(0.10 V) 46 dB).
* Noise (row noise, 70 uV rms at 85 C; design note 16). Above the loop's crossover Cc shorts the output
* stage into a diode, so its own noise (XN, XL, Rz) is integrated up to gm2 / C(OUT): about kT/C(OUT)
* times (1 + gmL/gm2 + Rz gm2). With 2 pF that part alone was 78 uV; the 10 pF on OUT, the degenerated
* load and a Cc-scaled Rz bring it to 30 uV (tt, 85 C). Below the crossover the pair's noise and that of
* everything folded onto it counts; sinks, mirror and load carry source resistors (their noise then
* approaches 4kT/R instead of 2qI at a gm above the pair's), and each bias unit that feeds a x14 mirror
* is filtered by a cap across its resistor.
* Currents (tt): tail 22, cascode branches 2 x ~2.8, cascode bias 1, two bias units 2 x 1, output
* stage 14 uA (47.3 uA with gemsa_bias, supply bench): mirrored from gemsa_bias's VBP (PMOS 10/2 um,
* 1 uA). VBN is no longer used here (the sinks have their own degenerated unit below); the pin stays
* so that gemsa_dac and the benches keep their wiring.
* Slew: upward, XL's 14 uA feeds Cc's current and 10 pF + 2 pF + the array, so a rising step slews at
* about 14 uA / (Cc + C(OUT)), 0.5 V/us. DIS brings OUT down to VCM before every update, so a falling
* code only recovers from the update's switching (settle bench, tt: 1.05 us up, 0.68 us to recover).
* Power-down (PD high, PDB low, both at AVDD levels): thick-oxide series PMOS switches cut the tail,
* the cascode mirror, the bias units and the output stage from AVDD (thin-oxide ones leak tens of nA at
* fast_hot), VBP high (from gemsa_bias) cuts the rest, the output stage's gate is held at VSS and OUT
* is pulled to VSS. PDB is not needed inside this block.
.subckt gemsa_buf INP INN OUT VBP VBN PD PDB AVDD VSS
* --- tail ---
* W/L 220/2 (22 fingers of the bias's 10/2 unit): 22 uA, gm/ID ~20, saturated from VSD ~0.1 V (R12).
* 22, not 18 uA: the pair's gm, and with it Cc at the same GBW, is what sets the pair's output noise
XT TD VBP AVDD AVDD sg13_lv_pmos w=220u l=2u ng=22
* W/L 80/0.45 thick oxide: power-down series switch, gate PD. With its gate at VSS its source (XT's
* drain) sits one VSG up, so XT keeps 0.19 V (ss, 1.08 V; 2 x vdsat) to 0.56 V (ff) and the switch
* takes 40-190 mV. Thick oxide and below XT: in power-down XT's drain floats up to AVDD instead of
* leaking nA through its drain junction and gate (a 40/0.13 thin-oxide switch above XT passed ~10 nA)
XSWT TAIL PD TD AVDD sg13_hv_pmos w=80u l=0.45u ng=8
* --- input pair: thick oxide, well on the common source (R1, R12) ---
* W/L 400/1 (40 fingers): 11 uA, weak inversion, VSG 0.61 V tt, 0.74 V ss
* -40 C (tail 0.84 V: XT keeps 0.19 V at 1.08 V, R12), 0.47 V ff; GBW = gm1/(2 pi Cc) needs the width;
* Cgg ~0.75 pF, mostly to the well (the tail), which follows half the signal
XP1 F1 INP TAIL TAIL sg13_hv_pmos w=400u l=1u ng=40
* W/L 400/1: INN side, equal to XP1
XP2 F2 INN TAIL TAIL sg13_hv_pmos w=400u l=1u ng=40
* --- folding sinks, degenerated ---
* W/L 28/4 (14 units of XSU): 14 uA = 11 uA from the pair + ~3 uA for the cascode branch. Undegenerated
* (weak inversion, gm ~0.35 mS, above the pair's) they were the largest noise after the pair: 27 and
* 23 uV of the hold loop's 104 (tt, 85 C). L = 4 um: low gds, so most of the pair's signal current
* goes up the cascode
XS1 F1 VSN S1 VSS sg13_lv_nmos w=28u l=4u ng=14
* rppd 2 x 83 um: 10.8 kohm, 0.15 V at 14 uA; gm R ~3-5, so the channel noise falls by (1 + gm R)^2
* and the resistor's 4kT/R dominates (XS1 + XRS1: 14 uV, tt, 85 C). 0.15 V is what the fold node can give: the
* sink keeps 0.10 V at ss, -40 C (weak inversion needs ~4 UT = 0.08 V)
XRS1 S1 VSS VSS rppd w=2u l=83u b=0
* W/L 28/4 and 10.8 kohm: equal to XS1, XRS1
XS2 F2 VSN S2 VSS sg13_lv_nmos w=28u l=4u ng=14
XRS2 S2 VSS VSS rppd w=2u l=83u b=0
* --- sinks' bias unit ---
* W/L 10/2: one VBP unit, 1 uA into XSU. Source on AVDD, not TM: XSWM's 5-10 mV cut the unit, and
* the sinks with it, by 9 % and left ~1.4 uA in the cascode branches. Off in power-down (VBP at AVDD)
XSBP VSN VBP AVDD AVDD sg13_lv_pmos w=10u l=2u
* W/L 2/4: the sinks' unit (VSN 0.48 V tt, 0.56 V ss, 0.41 V ff), degenerated like them
XSU VSN VSN SU VSS sg13_lv_nmos w=2u l=4u
* rppd 0.5 x 292.5 um (3 legs of 97.5): 150 kohm = 14 x XRS1 (width 4x, length 3.5x), 0.15 V at 1 uA
XRSU SU VSS VSS rppd w=0.5u l=97.5u b=2
* cap_cmim 36 x 36 um (~2 pF) across XRSU: above ~0.5 MHz VSN's noise falls to the diode's 1/gm share.
* The unit's noise is common-mode in the sinks, x14, and the mirror cancels it at N1 only well below
* its pole: without the cap XSBP alone gave 17 uV (tt). Charges 0.15 V: no cost at wake-up
XCSU SU VSS cap_cmim w=36u l=36u
* --- cascodes (gate VCN) ---
* W/L 12/1: ~2.8 uA, gm ~70 uS (1/gm << sink ro); holds the fold nodes at 0.31 V tt (0.25-0.26 V ss
* -40 C, 0.34-0.35 V ff), so the pair keeps 0.23 V (ff) or more. Wide, so that at 14 uA while slewing
* its VGS barely grows: with 4/1 the fold node fell to 40 mV at slow_cold and the sink went triode
XC1 N1 VCN F1 VSS sg13_lv_nmos w=12u l=1u
* W/L 12/1: equal to XC1, drives the mirror's input; keeps 0.13 V at ss, -40 C (G2 0.38 V)
XC2 G2 VCN F2 VSS sg13_lv_nmos w=12u l=1u
* --- PMOS mirror of the cascode branches, degenerated ---
* W/L 20/0.45 thick oxide: power-down series switch of the mirror, the cascode bias and XL's unit,
* gate PD; 5-10 mV; without it the off sinks and cascodes drew ~75 nA through the mirror at fast_hot
XSWM TM PD AVDD AVDD sg13_hv_pmos w=20u l=0.45u ng=2
* W/L 4/2: mirror input at ~2.8 uA. Small: common-mode noise (tail, bias units) cancels at N1 only
* below the mirror's pole, and 8/2 raised the noise by 1 uV (ff). Its VSD differs from XT1's by up to
* 0.3 V over corners; the degeneration raises its output resistance ~3x, so the systematic offset is
* 0.26 mV at fast_hot (0.59 with the earlier undegenerated 8/4), 0.35 mV at slow_cold
XT2 G2 G2 SM2 AVDD sg13_lv_pmos w=4u l=2u
* rppd 0.5 x 58 um: 30 kohm, 85 mV at 2.8 uA; 50 kohm left XC2 0.08 V at ss, -40 C (0.45 mV
* offset there)
XRM2 TM SM2 VSS rppd w=0.5u l=58u b=0
* W/L 4/2 and 30 kohm: mirror output onto N1, equal to XT2, XRM2
XT1 N1 G2 SM1 AVDD sg13_lv_pmos w=4u l=2u
XRM1 TM SM1 VSS rppd w=0.5u l=58u b=0
* --- cascode gate bias ---
* W/L 10/2: one VBP unit, 1 uA; its source on TM, so that XSWM also cuts it in power-down
XCBP VCN VBP TM AVDD sg13_lv_pmos w=10u l=2u
* W/L 0.8/6: diode at 1 uA, moderate inversion, on XRSC: VCN = cascode VGS + ~0.3 V (0.55 V tt,
* 0.58 V ss, 0.50 V ff)
XCBN VCN VCN SC VSS sg13_lv_nmos w=0.8u l=6u
* rppd 0.5 x 292.5 um: 150 kohm, equal to XRSU, so VCN rises with the sinks' drop and tracks it over
* corners; 100 kohm (0.10 V under a 0.15 V sink drop) left the sinks 0.08 V at ss, -40 C, and the
* sinks' current difference gave 0.77 mV offset
XRSC SC VSS VSS rppd w=0.5u l=97.5u b=2
* --- second stage ---
* W/L 210/2 thick oxide (21 fingers): 14 uA, gm/ID ~20, gm ~0.28 mS; low DIBL keeps gain ~14 tt, ~9 ff at
* OUT = 0.10 V; its VGS (~0.6 V) suits the folded output node
XN OUT N1 VSS VSS sg13_hv_nmos w=210u l=2u ng=21
* W/L 140/2 (14 fingers of the 10/2 unit XLU): 14 uA load; it must exceed what Cc draws while
* slewing up plus the load's share. Undegenerated (gm equal to XN's) it gave 49 uV of the hold loop's
* 104 (tt, 85 C)
XL OUT VBL SLR AVDD sg13_lv_pmos w=140u l=2u ng=14
* rppd 1 x 69 um: 17.9 kohm, 0.25 V at 14 uA; gm R ~4-5, so XL and XRL give 7 and 6 uV. Saturated for
* OUT <= 0.35 V with 0.46 V left at ss, -40 C
XRL SL SLR VSS rppd w=1u l=69u b=0
* W/L 10/2: XL's unit, diode at 1 uA (VBL 0.51 V tt, 0.30 V ss, 0.73 V ff), degenerated like XL
XLU VBL VBL SLU AVDD sg13_lv_pmos w=10u l=2u
* rppd 0.5 x 485 um (5 legs of 97): 250 kohm = 14 x XRL, 0.25 V at 1 uA; from TM, so XSWM cuts it
XRLU TM SLU VSS rppd w=0.5u l=97u b=4
* cap_cmim 26 x 26 um (~1 pF) across XRLU: the unit's noise, x14 in XL, falls above ~0.6 MHz, where
* the loop no longer suppresses it
XCLU TM SLU cap_cmim w=26u l=26u
* W/L 2/4 on 150 kohm: copy of XSU (same unit and resistor), pulls XLU's 1 uA
XLN VBL VSN SLN VSS sg13_lv_nmos w=2u l=4u
XRLN SLN VSS VSS rppd w=0.5u l=97.5u b=2
* W/L 40/0.45 thick oxide: power-down series switch of the output stage, gate PD, above XL (source on
* AVDD, VSG = AVDD: < 10 mV at 14 uA), which frees the 0.25 V for XRL; below XL, as before, its gate
* at VSS took 0.5-0.8 V. In power-down XL's source floats and its drain junction on OUT adds pA
XSWL SL PD AVDD AVDD sg13_hv_pmos w=40u l=0.45u ng=4
* --- compensation ---
* rppd 1 x 38 um: Rz ~9.9 kohm, ~2.8 / gm2, near (1 + C(OUT)/Cc) / gm2: the left-half-plane zero sits
* near the output pole, which XCO moved down. Rz gm2 is roughly 1.8x higher at slow_cold than at
* fast_hot (rppd wcs and cold, gm2 ~ 1/UT), so a larger Rz that helps fast_hot flattens |T| near 1
* at slow_cold: 50 um with Cc 12.2 pF gave 63 deg at fast_hot but 48 deg in the hold loop at
* slow_cold (scratch runs at each corner's process and temperature, 1.2 V).
* Rz's noise reaches OUT as ~kT Rz gm2 / C(OUT) (23 uV, tt)
XRZ N1 NZ VSS rppd w=1u l=38u b=0
* cap_cmim 95 x 95 um: Cc = 13.5 pF (R2). At the code ends the AZ loop sees the 8 pF array as an AC
* ground behind the AZ switch's ~5 kohm, a pole near 4 MHz; with 9.8 pF and a 2.2-2.8 MHz crossover
* it kept only 49-52 deg at M = 0. 13.5 pF lowers the crossover: PM 61.6-87 deg over both loops,
* M = 0, 16, 31 and all three corners, lowest GBW 1.82 MHz (AZ loop, fast_hot), and less of the
* pair's noise. Bottom plate on the low-impedance OUT
XCC NZ OUT cap_cmim w=95u l=95u
* cap_cmim 82 x 82 um: 10 pF from OUT to VSS. The output stage's own noise is integrated up to
* gm2 / C(OUT); with the pin's 2 pF and the array (~2.9 pF in all) XL, XN and Rz gave 78 uV (tt, 85 C),
* with 4 pF here 50 uV. Larger needs more gm2 (current) or a larger Rz to keep the phase margin
XCO OUT VSS cap_cmim w=82u l=82u
* --- power-down clamps ---
* W/L 1/0.13: holds the second stage's gate at VSS in power-down
XPDN N1 PD VSS VSS sg13_lv_nmos w=1u l=0.13u
* W/L 2/0.13: pulls OUT to VSS in power-down
XPDO OUT PD VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends gemsa_buf
