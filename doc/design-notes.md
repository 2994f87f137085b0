# GEMSA design notes

The first part describes how each block works and why its devices have their sizes. The second lists each design
failure met while building the circuit, with its cause and its fix. Figures name the run (deck and corner) that made
them; all come from the schematic unless said otherwise. Scratch decks are block-level checks run once by hand and
not kept in the project; the project's own benches are in benches/.

## How the circuit works

### String and capacitor array

gemsa_array holds the MSB string and the LSB capacitors. The string has 32 rppd units from VREFL (tap 0) to VREFH
(tap 32), so the taps T1 to T31 sit (0.35 V - 0.10 V) / 32 = 7.8125 mV apart. The binary cap_cmim array has every
top plate on TOP and divides one tap step into 32 LSBs of 244.14 uV. Each resistor and capacitor unit is its own
instance, with no m=, so that each draws its own mismatch.

| element | units | size | value at typical |
|---|---|---|---|
| string unit | 32 | rppd 6 x 23 um, b = 0 | 1006 ohm |
| Cterm, C0 | 1 each | cap_cmim 12.86 x 12.86 um | 250 fF each |
| C1, C2, C3, C4 | 2, 4, 8, 16 | the same unit | 0.5, 1, 2, 4 pF |
| Ctot | 32 | | 8 pF |

A string unit is 260 ohm/sq over 23/6.006 squares plus two heads of 5.8 ohm, 1006 ohm at typical and 27 C. It
reaches 1096 ohm at res_wcs and -40 C and 916 ohm at res_bcs and 85 C. The 32 units make 32.2 kohm, so the
references alone drive 7.74 uA through the string at typical, 7.11 uA at slow_cold and 8.50 uA at fast_hot with 50
ohm reference sources. The resistance seen at mid-string is 16k || 16k = 8 kohm. Each unit's substrate pin is on
VSS.

The kit's mismatch model (r3_cmc, resistors_mod_mismatch.lib) varies the sheet resistance by 1.5 % um / sqrt(W L),
the width by 0.01 um^1.5 / sqrt(L) and the length by 0.01 um^1.5 / sqrt(W). For 6.006 x 23 um this gives sigma(R)/R
= sqrt(0.1276^2 + 0.0347^2 + 0.0177^2) % = 0.133 %, inside the 0.15 % budget (note 1). The middle of the string
behaves as a Brownian bridge over 32 units, so tap 16 has a sigma of 0.133 % x 7.8125 mV x sqrt(8) = 29.5 uV, or
0.12 LSB, against the string's INL budget of 0.45 LSB.

A capacitor unit has 1.5 fF/um2 over 165.4 um2 and 40 aF/um over 51.4 um of edge, 250.1 fF at cap_typ. The model's
area factors of 1.1 and 0.9 make it 275 fF at cap_wcs and 225 fF at cap_bcs. We chose the unit for noise, not for
matching. With 8 pF in all, sqrt(kT/C) = sqrt(k x 358 K / 8 pF) = 25 uV at 85 C, or 0.10 LSB. The kit draws each
unit at 1 % / sqrt(area in um2), which is 0.078 % against a budget of 0.1 %, so the worst binary weight C4/Ctot errs
by 0.078 % x sqrt(16 x 16 / 32) / 32 = 0.007 %, 0.002 LSB over a tap step. The PLUS terminal, the top plate on
TopMetal1, is on TOP.

In layout the string is a serpentine of two rows of 16 units at an 8 um pitch (layout/gemsa_array.py, note 26).
Units 0 to 15 run east along the upper row, the turn drops to the lower row under unit 15, and units 16 to 31 run back
west, so both references leave at the west end. Each series joint is a strap of Metal1 and Metal2, 1.5 um tall,
across two neighbouring heads, and the turn is a 6 um wide strap across the 6 um between the rows. Every joint
within a row is drawn alike. A tap is read at the middle of its joint by a Metal2 stub in the 2 um gap
between the two units, which meets the tap's own Metal3 track over its row. The track carries no string current, and
every track runs over all sixteen units of its row, so each unit sees the same metal above it. The reference straps
are 2.5 um of Metal2 and Metal3 from unit 0's lower head and unit 31's upper head straight to the west edge. On the
west edge the string's ports run from the bottom T17 to T31, VREFH, VREFL and T1 to T16.

A linear gradient of 0.01 % per um along the rows bows the taps by at most 0.81 LSB, against 3.24 LSB for one
straight row of 32 units. Across the rows, 29.3 um apart, the same gradient gives 0.75 LSB. Both figures are
computed from the placement, not simulated. The capacitors sit in an 8 x 8 grid whose outer ring and the four
corners of the inner 6 x 6 core are dummies.

### Tap selector

SELk, one-hot and high to close, joins tap Tk to BUSB and tap Tk+1 to BUSA for k = 0 to 31. The two buses then span
one string unit, BUSB = Vt[M] and BUSA = Vt[M+1]. T0 is the VREFL pin and T32 the VREFH pin.

The switches are NMOS only, sg13_lv_nmos 2/0.13 um with the bulk on VSS. The taps sit at 0.10 to 0.35 V, so an NMOS
has 0.73 V or more of gate drive at 1.08 V.

| tap voltage | Ron at slow_cold (ss, -40 C, 1.08 V) | Ron at typical |
|---|---|---|
| 0.10 V | 0.53 kohm | 0.39 kohm |
| 0.225 V | 0.89 kohm | 0.52 kohm |
| 0.35 V | 2.09 kohm | 0.78 kohm |

The budget is 5 kohm. The PMOS halves of transmission gates were left out (note 3). An on sg13_lv_pmos 1/0.13 um
with its well on DVDD gives 1 Gohm at 0.35 V at slow_cold and 380 kohm at fast_hot (ff, 85 C, 1.32 V), at most 0.14
% of the NMOS's conductance. Off, each passes about 21 pA from its well and gate into its tap and bus at fast_hot.
With them the selector's leakage moved a tap by up to 9.3 uV at fast_hot, and without them by up to 3.4 uV. They
would add only leakage from DVDD into the string, charge and area.

The length is the minimum, 0.13 um. The kit's devices have a reverse short-channel (halo) threshold, so a longer L
has a lower Vth, and Ron times the off leakage is smallest at the minimum length. Per um of width it is 2.4e-7,
3.5e-7 and 5.5e-7 V at L = 0.13, 0.18 and 0.25 um. An off gate sits at VSS with both channel ends at 0.10 V or more,
so every off switch has a Vgs of -0.10 V or less.

Each SELk comes from the sequencer through 1 kohm into a local input inverter on DVDD, which makes the complement
SkB. A second inverter drives the two NMOS gates of that k with the buffered Sk, so every pair of switches has its
own edges. Both inverters are 0.5/1.0 um (n/p) at minimum length. The input inverter puts a few fF on the 1 kohm
line, and the second drives under 10 fF of switch gate (both estimates).

Through SEL16, from a 0.35 V source of 8 kohm (mid-string) into the 8.8 pF of the array's bottom plates at cap_wcs,
starting at 0.10 V, BUSB is within 24 uV (0.1 LSB) 0.81 us after the SEL edge at slow_cold and 0.65 us after it at
typical. No bus switch of the LSB array was in series for this figure. With every SEL low at fast_hot the off
switches leak 2.5 nA into a bus held at 0.10 V, -0.3 nA at 0.225 V and -0.5 nA at 0.35 V. With one SEL high the
buses and taps move by at most 3.4 uV (0.014 LSB).

### LSB switches

For each binary capacitor Ci (bottom plate Bi, i = 0 to 4) gemsa_lsbsw has a switch to BUSA (SAi), one to BUSB (SBi)
and one to OUT (SOi). The termination unit's plate BT has a switch to BUSB (SBT) and one to OUT (SOT), but none to
BUSA. The auto-zero switch joins TOP to OUT. A control at logic 1 closes its switch.

Every switch is an NMOS with its body on VSS. Each switched node (the buses, the plates, OUT, TOP and VCM) sits
between 0.10 and 0.35 V, so an NMOS with its gate at DVDD has at least 0.73 V of gate drive even at 1.08 V. A PMOS
with its gate at VSS would see at most 0.35 V of source-gate voltage, below its threshold, and would add only
charge, junction leakage and gate leakage. Every length is 0.13 um, since the kit's halo implants make a longer
device's Vth lower and its off leakage higher, and Ron times charge grows as L^2.

The bus and output switches use one sg13_lv_nmos 1.2/0.13 um unit per capacitor unit (m = 1, 2, 4, 8 and 16, and 1
for the termination), so Ron x C is the same for every capacitor. At slow_cold (ss, -40 C, DVDD 1.08 V) the unit has
0.94 kohm at 0.10 V and 3.9 kohm at 0.35 V against a 5 kohm budget, and the x16 switch of C4 has 0.06 and 0.25 kohm.
Every capacitor's time constant is then 1 ns or less. The bus settling is set by the tap path instead, the string
and a tap switch of up to about 13 kohm on up to 8 pF. That is a time constant of about 0.1 us, so ten of them fit
in the 1.5 us AZ phase. The output switches put a zero at 1/(2 pi Ron C) of 160 MHz or more into the hold loop, far
above the buffer's GBW. Their charge injection does not move OUT's final value, because TOP's charge is frozen when
the AZ switch opens and every bottom plate is driven afterwards (bottom-plate sampling).

The auto-zero switch is a T. XAZ1 joins TOP to the middle node MID, XAZ2 joins MID to OUT, and XAZ3 clamps MID to
VCM while the switch is open. In hold the only device on TOP is XAZ1 with its gate at VSS. There is no TOP-side
dummy and no PMOS, so no gate is held high over TOP, where gate tunnelling would droop the held output. With MID
clamped, XAZ1 sees only TOP - VCM, which is the buffer's offset since TOP = VCM + Vos in hold, and not the up to
0.25 V across XAZ2. TOP's leakage in hold is then XAZ1's off conductance at a VDS near 0 times the buffer's offset.

XAZ1 is thick oxide (sg13_hv_nmos 3/0.45 um, two 1.5 um fingers; 1.5/0.45 um until note 42) and passes 0.014 pA per
mV of TOP - VCM at fast_hot per 1.5 um of width, 0.03 pA at 2 mV and 0.001 pA at 0 mV, for OUT at 0.10 or 0.35 V. Note 17 gives the thin-oxide device it replaced. Its size is set by
charge injection against the AZ loop's stability, not by leakage. At a given Ron a thick-oxide device injects about
six times the charge of a thin one, so XAZ1 is narrow. The T-switch's series Ron at 0.10 V, where TOP always sits,
is 5.1 kohm at slow_cold, 5.2 kohm at tt and 1.08 V, and 3.8 kohm at tt (0.84, 0.78 and 0.62 kohm with the thin 1.5
um device). That is above the 1 kohm budget, whose purpose, the AZ loop's stability, is met in the buffer instead.
At the code ends one tap switch joins the bus to a reference pin, and this stiff bus makes the 8 pF array an AC
ground behind the switch's Ron, a pole near 4 MHz. The buffer's 13.5 pF Cc keeps the AZ loop's phase margin at 61.6
deg or more there over the three corners (note 18). A 2.25 um XAZ1 gave only 3.7 deg more at fast_hot, for about 1.5
times the injection, and it also loads OUT with more of the array. With DVDD at 1.08 V at fast and hot, though, the
1.5 um device left 58.6 deg, and XAZ1 is now 3 um wide (note 42): 65.0 deg there. With the earlier 9.8 pF Cc, TOP settled to 10 uV
in 1.0 us of the 1.5 us AZ phase (0.75 us with the thin switch). When AZ opens TOP steps by about -1 fC on 8 pF
(note 17 gives the step at each corner), so the output sits about 0.12 mV high at every code, within the 0.2 mV
budget at tt.

The T-switch opens and closes in order from the one AZ control, without a clock. XAZ1's gate G1 falls first. G1B,
the complement of G1 from an inverter with a strong n and a weak p, rises only once G1 is near a thin-oxide n
threshold. That lies below the thick-oxide XAZ1's threshold, whose source also sits 0.10 V up, so XAZ1 is off before
XAZ2's gate G2 falls. MID therefore stays on the low-impedance OUT while XAZ1's channel charge leaves. The clamp's
gate G3 rises only after G2 is low. On closing, G3 falls before G1 rises, and G2 rises after G1.

Each control arrives from the sequencer through 1 kohm, the logic driver's output resistance, into a local input
inverter on DVDD (n/p 0.5/1.0 um, about 3 fF on the line). A second inverter drives the switch gates of that
control, so every control has its own edges. The gate drivers grow with the switches they drive, up to 2/4 um for
the 19.2 um of gate of each C4 switch, to keep the edges under 1 ns.

### Output buffer

gemsa_buf is a two-stage Miller amplifier used as a unity-gain follower. INP is VCM, the VREFL pin at 0.10 V, and
INN is the array's top plate TOP. OUT drives the 2 pF pin load and, in hold, the bottom plates. The block keeps its
VBN and PDB pins, which it does not use, so that gemsa_dac and the benches keep their wiring.

Stage 1 is a thick-oxide PMOS pair in its own well, tied to the pair's common source, so there is no gate tunnelling
onto TOP and no body effect. It folds into degenerated NMOS sinks with NMOS cascodes and a degenerated PMOS mirror.
The folded cascode keeps 0.23 to 0.58 V across the pair and gives stage 1 a gain of several hundred. With the mirror
load on the pair's drains instead, those drains sat at the output stage's VGS and the pair had only 0.13 V left at
fast_hot, for a stage-1 gain of 24 and A(0.10 V) of 46 dB (note 8). Stage 2 is a thick-oxide NMOS common source in
weak inversion, which keeps a gain of about 10 even at OUT = 0.10 V, with a degenerated PMOS current-source load.
The compensation is a 16.8 pF Miller Cc (cap_cmim) with a nulling rppd Rz, and 15 pF from OUT to VSS sits inside
the block. The sizes below are those after the margin work of notes 30 and 51; per-device noise and voltage figures
quoted from runs before them say so.

Every current is mirrored from gemsa_bias's VBP unit, a 10/2 um PMOS at 1 uA. With gemsa_bias the supply bench reads
44.3 uA at tt.

| branch | current at tt |
|---|---|
| tail | 18 uA |
| cascode branches | 2 x 2.8 uA (nominal 3) |
| cascode gate bias | 1 uA |
| bias units of the sinks and the load | 2 x 1 uA |
| output stage | 15 uA |

The noise row asks for 70 uV rms at 85 C (note 16). Above the loop's crossover Cc shorts the output stage into a
diode, so the stage's own noise (XN, XL and Rz) is integrated up to gm2 / C(OUT). That part is about kT/C(OUT) times
(1 + gmL/gm2 + Rz gm2). With only the pin's 2 pF it alone was 78 uV, and 10 pF on OUT, the degenerated load and a
Cc-scaled Rz brought it to 30 uV at tt and 85 C (before note 30, which raised XCO to 16.5 pF). Below the crossover
the noise of the pair and of everything folded onto it counts. The sinks, the mirror and the load carry source
resistors, so their noise approaches 4kT/R instead of 2qI at a gm above the pair's. Each bias unit that feeds a x14
mirror is filtered by a capacitor across its resistor.

A rising step slews at about 15 uA / (Cc + C(OUT)), 0.4 V/us, since XL's 15 uA feeds Cc and the 15 pF, the 2 pF
and the array. DIS brings OUT down to VCM before every update, so a falling code only recovers from the update's
switching. The README gives the settle bench's figures.

**Tail and pair.** The tail XT is 18 fingers of the bias's 10/2 um unit, 18 uA at a gm/ID of about 20, saturated
from a VSD of about 0.1 V. The pair's integrated noise follows Cc rather than its gm (GBW = gm1 / (2 pi Cc) sets the
band), so 4 uA of the earlier 22 went to the output stage and to the supply's margin (note 30). Its power-down
switch XSWT (thick oxide, 80/0.45 um) sits below it with its gate at VSS, so its source, XT's drain, sits one VSG
up. XT then keeps 0.19 V (ss at 1.08 V, twice vdsat) to 0.56 V (ff), and the switch takes 40 to 190 mV. Below XT and
in thick oxide, the switch lets XT's drain float up to AVDD in power-down instead of leaking nA through its drain
junction and gate. A 40/0.13 um thin-oxide switch above XT passed about 10 nA. The pair devices XP1 and XP2 are
200/0.5 um (20 fingers) at 9 uA each in weak inversion. With the earlier 400/1 um their VSG was 0.61 V at tt, 0.74 V
at ss and -40 C (where the tail sat at 0.84 V and XT kept 0.19 V at 1.08 V) and 0.47 V at ff, and Cgg about 0.75 pF,
mostly to the well. The smaller gate halves the pair's induced gate noise and the charge on TOP's share of Cgs,
which opening AZ freezes with the array's (note 27). Its VSG at slow_cold was not read device by device; the loop,
wake and settle benches pass there.

**Folding sinks.** XS1 and XS2 are 12 units of XSU (24/4 um) at 12 uA, the pair's 9 uA plus about 3 uA for the
cascode branch. Undegenerated, in weak inversion at a gm of about 0.35 mS above the pair's, they were the largest
noise after the pair, 27 and 23 uV of the hold loop's 104 uV at tt and 85 C. L = 4 um keeps gds low, so most of the
pair's signal current goes up the cascode. Their source resistors XRS1 and XRS2 (rppd 2 x 96.8 um, 12.6 kohm) drop
0.15 V at 12 uA. With gm R of 3 to 5 the channel noise falls by (1 + gm R)^2 and the resistor's 4kT/R dominates, so
XS1 and XRS1 together give 14 uV. 0.15 V is what the fold node can give, since the sink keeps 0.10 V at ss and -40 C
and weak inversion needs about 4 UT = 0.08 V.

**Sinks' bias unit.** XSBP, one VBP unit, feeds 1 uA into the diode XSU (2/4 um), which is degenerated like the
sinks. VSN sits at 0.48 V at tt, 0.56 V at ss and 0.41 V at ff. XSBP's source is on AVDD, not on TM, because XSWM's
5 to 10 mV cut the unit, and the sinks with it, by 9 % and left about 1.4 uA in the cascode branches. XRSU (rppd 0.5
x 292.5 um in three legs of 97.5 um) is 150 kohm, 12 times XRS1 at four times less width and three times the length,
and drops 0.15 V at 1 uA. XCSU (cap_cmim 36 x 36 um, about 2 pF) across it makes VSN's noise fall to the diode's
1/gm share above about 0.5 MHz. The unit's noise is common-mode in the sinks, times 14, and the mirror cancels it at
N1 only well below the mirror's pole. Without the cap XSBP alone gave 17 uV at tt. The cap charges to only 0.15 V,
so it costs nothing at wake-up.

**Cascodes and their bias.** XC1 and XC2 (12/1 um) carry about 2.8 uA at a gm of about 70 uS, well above the sinks'
output conductance. They hold the fold nodes at 0.31 V at tt, 0.25 to 0.26 V at ss and -40 C and 0.34 to 0.35 V at
ff, so the pair keeps 0.23 V (ff) or more. They are wide so that their VGS barely grows at 14 uA while slewing. With
4/1 um the fold node fell to 40 mV at slow_cold and the sink went into triode. XC2 keeps 0.13 V at ss and -40 C,
with G2 at 0.38 V. The cascode gate VCN comes from XCBP, one VBP unit at 1 uA with its source on TM so that XSWM
also cuts it in power-down, into the diode XCBN (0.8/6 um, moderate inversion) on XRSC. VCN is then the cascode's
VGS plus about 0.3 V, 0.55 V at tt, 0.58 V at ss and 0.50 V at ff. XRSC is 150 kohm, equal to XRSU, so VCN rises
with the sinks' drop and tracks it over corners. With 100 kohm (0.10 V under a 0.15 V sink drop) the sinks kept only
0.08 V at ss and -40 C, and their current difference gave 0.77 mV of offset.

**Mirror.** XSWM (thick oxide, 20/0.45 um) is the power-down switch of the mirror, the cascode bias and XL's unit,
and drops 5 to 10 mV. Without it the off sinks and cascodes drew about 75 nA through the mirror at fast_hot. The
mirror devices XT2 and XT1 (4/2 um) carry about 2.8 uA. They are small because common-mode noise from the tail and
the bias units cancels at N1 only below the mirror's pole, and 8/2 um raised the noise by 1 uV (ff). XT2's VSD
differs from XT1's by up to 0.3 V over corners, and the degeneration raises their output resistance about three
times, so the systematic offset is 0.26 mV at fast_hot (0.59 mV with the earlier undegenerated 8/4 um) and 0.35 mV
at slow_cold. XRM1 and XRM2 (rppd 0.5 x 58 um, 30 kohm) drop 85 mV at 2.8 uA. With 50 kohm XC2 kept only 0.08 V at
ss and -40 C, and the offset there was 0.45 mV.

**Output stage.** XN (thick oxide, 110/1 um in 11 fingers) runs at 15 uA and a gm/ID of about 20, a gm of about 0.3
mS. Its low DIBL keeps the gain near 10 with OUT at 0.10 V, and its VGS of about 0.6 V suits the folded output node.
At 210/2 um it held N1 back after a slew and its induced gate noise was half its own noise: 110/1 um, a quarter of
the gate area, cut the settle bench at slow_cold from 1.04 to 0.86 us (note 30). The load XL (150/2 um, 15 units of
XLU) carries 15 uA, which must exceed what Cc draws while slewing up plus the load's share. Undegenerated, with a gm
equal to XN's, it gave 49 uV of the hold loop's 104 uV. XRL (rppd 1 x 64.4 um, 16.7 kohm) drops 0.25 V at 15 uA. At
a gm R of 4 to 5, XL and XRL then give 7 and 6 uV, and XL stays saturated for OUT up to 0.35 V with 0.46 V left at
ss and -40 C. XL's unit XLU (10/2 um) is a diode at 1 uA (VBL 0.51 V at tt, 0.30 V at ss, 0.73 V at ff), degenerated
by XRLU (rppd 0.5 x 485 um in five legs of 97 um, 250 kohm, 15 times XRL) from TM, so that XSWM cuts it in power-
down. XCLU (cap_cmim 13 x 13 um, about 0.25 pF) across XRLU makes the unit's noise, times 15 in XL, fall above
about 2.5 MHz. At 1 pF it cut the noise further, but left VBL a slow tail after every step of OUT, which XL's gate
capacitance to OUT couples onto VBL, so each auto-zero stored an offset that hung on the previous code (note 41). XLN on XRLN, a copy of XSU on XRSU, pulls XLU's 1 uA. The output
stage's power-down switch XSWL (thick oxide, 40/0.45 um) sits above XL, with its source on AVDD and a VSG of AVDD,
and drops under 10 mV at 14 uA, which frees the 0.25 V for XRL. Below XL, with its gate at VSS, it took 0.5 to 0.8
V. In power-down XL's source floats, and its drain junction on OUT adds pA.

**Compensation.** Rz (rppd 1 x 30 um) is about 7.9 kohm, about 2.4 / gm2, near (1 + C(OUT)/Cc) / gm2, so the left-
half-plane zero sits near the output pole that XCO moved down. Rz gm2 is about 1.8 times higher at slow_cold than at
fast_hot (rppd at wcs and cold, and gm2 near 1/UT), so a larger Rz that helps fast_hot flattens |T| near 1 at
slow_cold. In scratch runs at each corner's process and temperature at 1.2 V, 50 um with Cc at 12.2 pF gave 63 deg
at fast_hot but 48 deg in the hold loop at slow_cold. Rz's noise reaches OUT as about kT Rz gm2 / C(OUT), 23 uV at
tt with the earlier 9.9 kohm on 10 pF. Cc (cap_cmim 106 x 106 um in the schematic, 16.8 pF) has its bottom plate on the low-impedance
OUT. Its value comes from the AZ loop at the code ends (note 18) and from the noise (notes 30 and 51): it lets less of
the pair's noise through. XCO (cap_cmim 100.1 x 100.1 um, 15 pF) from OUT to VSS shortens the band over which the output
stage's own noise is integrated. With the pin's 2 pF and the array, about 2.9 pF in all, XL, XN and Rz gave 78 uV at
tt and 85 C, and with 4 pF here 50 uV. A larger XCO needs more gm2, that is current, or a larger Rz to keep the
phase margin.

**Power-down.** With PD high and PDB low, both at AVDD levels, the thick-oxide series PMOS switches cut the tail,
the cascode mirror, the bias units and the output stage from AVDD, since thin-oxide ones leak tens of nA at
fast_hot. VBP high from gemsa_bias cuts the rest. XPDN holds the output stage's gate at VSS and XPDO pulls OUT to
VSS. Small NMOS clamps (0.5/0.13 um, gate on PD) hold every node that the switches leave without a DC path at VSS:
the sinks' and cascodes' gate lines VSN and VCN, the tail nodes TAIL and TD, XL's gate VBL and the mirror's supply
TM behind XSWM, through which SM1, SM2 and SLU follow (note 43). A long sleep then ends in the same state as a short
one, and the power-down operating point has a solution.

### Bias

The 1 uA reference that an outside source on AVDD pushes into IBIAS flows through a series switch into two stacked
NMOS diodes. The lower diode XMD (2/4 um, the size of the buffer's NMOS units, in weak inversion) sets VBN, 0.31 V
at tt and 0.24 to 0.37 V over corners. The buffer no longer uses VBN, since its sinks have their own degenerated
unit (note 16). The upper diode XMDC (8/2 um) is wide so that the pin stays low, and its gate NB2 = VBN + VGS biases
the cascode XMC. A copy of the lower diode, XMN, cascoded by a copy of the upper one, XMC, pulls 1 uA from the PMOS
diode unit XMP. The cascode holds XMN's drain at VBN like the diode's, so the copy is exact despite the thin-oxide
NMOS's low output resistance (note 10). XMP (10/2 um) runs at a gm/ID of about 20, in weak inversion with a vdsat of
about 0.1 V. Its gate is VBP, and the buffer's PMOS tail, output-stage load and cascode bias branch are multiples of
that unit. The bias draws 2 uA from AVDD at tt, the 1 uA reference and 1 uA in the VBP branch.

The series switch XMS is a 2/1 um PMOS with its gate on PD, which sees a VSG of 0.5 to 0.7 V when active. A PMOS is
used because the pin sits 0.5 to 0.7 V up, and an NMOS switch with its gate at 1.08 V starved the reference at
slow_cold (note 9). L is 1 um because a 2/0.13 um switch let the outside source push about 7 nA in power-down at
fast_hot. The outside source keeps 0.36 V across the switch at slow_cold with AVDD at 1.08 V. The VBP branch has its
own switch, XMSW (2/1 um PMOS, a VSG of VBP, 0.6 to 1.0 V, when active). Without it, in power-down with VBP at AVDD,
the off NMOS pair below still passed about 6 nA at fast_hot, since long thin-oxide NMOS leak at VGS = 0.

In power-down (PD high and PDB low, both at AVDD levels) XMS opens IBIAS, so the outside source stops. XMPU pulls
VBP to AVDD, which turns off the buffer's tail, output load and cascode bias, and XMPD pulls VBN to VSS, which turns
off the VBP branch. XMPC (0.5/0.13 um) holds NC, between the off cascode and the open XMSW, at VSS.

### Power-down level shifter

gemsa_pdls turns PD, the macro's pin at DVDD levels and high for power-down, into PDA (= PD) and PDBA (= not PD) at
AVDD levels. These drive the power-down switches of the buffer and the bias, about 0.2 pF of gates and wire on PDA
and less on PDBA. The shifter acts at once, without a clock, and draws no static current. AVDD and DVDD may each be
anywhere from 1.08 to 1.32 V, so no AVDD gate may sit at a DVDD level.

An input inverter on DVDD makes PDBD = not PD. PD and PDBD drive the NMOS pull-downs of a cross-coupled PMOS pair on
AVDD, whose nodes X (not PD) and Y (PD) swing rail to rail at AVDD, and an output inverter on AVDD buffers each
node. In either state every gate sits at a rail of its own supply, so only leakage flows. At slow_cold the
pull-down, with its gate at DVDD as low as 1.08 V, must overcome the cross-coupled PMOS with its source at AVDD as
high as 1.32 V. It is therefore 1/0.13 um against a 0.3/0.5 um PMOS, about 13:1 in W/L before the mobility ratio.
The output inverters use thick-oxide devices, whose off devices hold AVDD for the whole sleep. Thick oxide cuts
their leakage at fast_hot at no cost that matters, since PD's edges may take tens of ns.

A transient with PD stepped through 100 ohm, 250 fF on PDA and 50 fF on PDBA gave the static currents below,
settled, at fast_hot (ff, 85 C). They are leakage only.

| AVDD, DVDD | from AVDD | from DVDD, active | from DVDD, power-down |
|---|---|---|---|
| 1.32 V, 1.08 V | 2.1 nA | 0.9 nA | 3.5 nA |
| 1.08 V, 1.32 V | 1.9 nA | 1.3 nA | 4.3 nA |

At slow_cold (ss, -40 C) with both supplies at 1.08 V, PDA follows PD by 7.4 ns on a rising edge and 3.7 ns on a
falling one, and PDBA by 2.2 and 3.2 ns.

### Macro and its sequencer

gemsa_dac holds every analog block. The string's tap selector puts the upper tap of the selected unit on BUSA and
its lower tap on BUSB, and the binary cap_cmim array, used flip-around on the auto-zeroed buffer, divides the
voltage across that unit. The sequencer, on DVDD, drives every switch control. PD at DVDD levels is shifted to AVDD
with no static current and powers the buffer and bias down at once, without a clock.

VCM, the buffer's non-inverting input, is the VREFL pin itself. It is a low-impedance, quiet node at 0.10 V that
gives the thick-oxide input pair its headroom. In layout it is a wire of its own from the pin, apart from the string
current, and in the netlist it is the pin's net.

The capacitors named Cw_* are estimated wire loads on the nets between blocks, not devices. They stand in for
routing until the blocks are drawn, and are sized from the floorplan (the array about 200 x 200 um, the tap selector
beside it, the buffer and switches at its edge) at about 0.1 fF/um of Metal2 to Metal4. The taps have none, since
the array's extracted layout carries their wiring from the string to the array's edge beside the tap selector.

gemsa_top adds the sequencer, which runs inside ngspice's d_cosim (rtl/gemsa_seq.sv through Verilator, built by
`make` into build/gemsa_seq_cosim.so). The bridges stand for the logic's cells, not for analog blocks. adc_bridge
reads the digital pins at half DVDD, and dac_bridge drives each control at DVDD levels with 1 ns edges through 1
kohm, the output resistance of the logic's driver. Each control then meets its block's own input inverter. This
replaces 51 kit buffers, which would cost more simulated time than the whole analog macro.

The wrapper rtl/gemsa_seq_cosim.v packs the sequencer's ports into one input vector din[13:0] and two output vectors
that read together as dout[50:0] = {dout_hi, dout_lo}. vlnggen takes the ports in the order of the model header that
Verilator writes, sorted by width class (8-bit and narrower ports first) and in declared order within a class.
Scalar ports would be reordered, but the two 32-bit-class vectors keep their declared order, and rtl/seq.mk checks
it in the generated outputs.h. Each output vector has at most 32 bits because of the shim bug of note 4, in which a
51-bit output probe put bit 32 on nodes 18 and 0 and bit 33 on node 1. In an `a` instance the first node of a
bracketed list is the vector's most significant bit, for inputs and outputs alike, so gemsa_top lists din13 to din0
and then dout50 to dout0.

| bits | signal |
|---|---|
| din[0] | CLK |
| din[1] | RST_N |
| din[2] | PD |
| din[3] | REFRESH |
| din[13:4] | CODE[9:0] |
| dout[31:0] | SEL[31:0] |
| dout[36:32] | SA[4:0] |
| dout[41:37] | SB[4:0] |
| dout[42] | SBT |
| dout[47:43] | SO[4:0] |
| dout[48] | SOT |
| dout[49] | AZ |
| dout[50] | READY |

### Sequencer

The sequencer runs from the 10 MHz clock. Each sequence discharges the array with TOP and every plate on OUT,
auto-zeroes the buffer with the plates on the buses, and ends on the update edge, when the plates close onto OUT
again. A code change or a REFRESH edge starts a sequence with DIS, and a release from power-down or reset starts one
with WAKE, which takes the place of DIS.

| phase | cycles | switches closed | note |
|---|---|---|---|
| WAKE | 30 | AZ, all SO and SOT, SEL | after reset or PD release |
| DIS | 5 | AZ, all SO and SOT, SEL | after a code change or a REFRESH |
| GAP | 1 | AZ, SEL | plates leave OUT before they meet a bus |
| AZ | 15 | AZ, SA and SB by code bits, SBT, SEL | |
| OPEN_AZ | 1 | SA and SB, SBT, SEL | AZ opens first (bottom-plate sampling) |
| OPEN_BUS | 1 | SEL | then the buses open |
| HOLD | | all SO and SOT, SEL | closing SO is the update edge |

The update edge comes 48 cycles after the reset synchroniser releases and 23 cycles after DIS starts. A code change
waits up to one cycle for the first sampling edge, then two more edges until two samples agree and DIS starts. The
update edge then follows 25 cycles after the first sampling edge, 2.5 to 2.6 us after the change. After a PD release
it follows 49 cycles after the first clock edge, 4.9 to 5.0 us.

PD high or RST_N low clears a two-flop synchroniser at once (asynchronous assert, synchronous release), and its
output resets the state. In reset AZ and every SO and SOT are closed and SA, SB, SBT, SEL and READY are 0, so TOP,
the plates and OUT rest together while the buffer pulls OUT to VSS. Nothing floats, even when PD is shorter than a
clock period or the clock is stopped.

CODE is asynchronous. Two flops sample it, and a value is accepted when two samples agree, so a word caught
mid-change is never taken. The code register follows the accepted value through power-down, WAKE, DIS and GAP, and
freezes from the first AZ cycle to the update edge. In HOLD a new value starts DIS at once. A change while frozen is
seen when HOLD begins, so it starts a new sequence as soon as the current one ends. The CODE and REFRESH flops are
reset by RST_N only, not by PD, so the code written during power-down is the one converted after it.

The held output is charge frozen on TOP, which droops slowly with TOP's leakage, and writing the same code again
does nothing. A rising edge of REFRESH, after its two-flop synchroniser, therefore starts a new sequence at the
unchanged code. The edge is latched, so an edge during a sequence is taken when that sequence ends, like a code
change. Holding REFRESH high does nothing more, since only an edge counts. An edge during power-down is dropped,
because the wake-up converts anyway, and REFRESH already high when RST_N is released counts as one edge.

READY falls when a sequence starts and rises 20 cycles (2 us) after the update edge if no change or REFRESH is
pending. A change pending at the update edge starts DIS on the next cycle, so READY stays low. READY falls again
when the hold has lasted HOLD_CYCLES cycles without a new update, while the output stays held until a REFRESH or a
new code reruns the sequence. The longest hold with READY high is HOLD_CYCLES / f_CLK, by default 8192 cycles or
819.2 us at 10 MHz. That lies inside the 1 ms over which TOP's leakage budget (1 pA on 8 pF) keeps the droop below
0.5 LSB.

The outputs are a decode of the state register, with the reset gating SEL. Each drives a block's input inverter
through 1 kohm. The phase order with its whole-cycle gaps is what gives break-before-make between AZ, the bus
switches and the output switches. One counter serves both the phases, up to 29, and the hold timer, up to
HOLD_CYCLES.

### Benches

The whole-circuit benches share benches/fixture.sp, which puts the supplies, the references through the readout's 50
ohm, the IBIAS source, the clock, the pin drivers and the 2 pF load around one gemsa_top. Every element there
belongs to the bench, not to the macro. Each deck names its stimulus, a d_source vector file that `make` writes from
benches/dacmeas.py, which also holds the measurement windows. The deck only simulates and writes the waveform, and
dacmeas.py computes the figures as the bench's post.

Each transient starts with uic from every node at 0 V with power-down asserted, as at power-up, and the first
microsecond in power-down lets the supplies and bias come up before PD is released (note 14). Each deck sets
xtrtol=7, ngspice's own default trtol, since with XSPICE devices present ngspice otherwise lowers it to 1. The
largest step is 20 ns, and the tran line's 5 ns only sets the spacing of the written waveform.

The IBIAS source is behavioural, 1 uA x tanh(V/50 mV) from AVDD. It carries 1 uA while the pin sits below AVDD and
falls to zero as the opened pin rises to AVDD in power-down. Its 100 Mohm output resistance adds about 5 nA while
the pin is in use and none once it is open, and gives the opened pin a DC path (note 14). AVDD's current, this
source included, is the supply row's figure.

The 10 MHz clock is a triangle, 50 ns up and 50 ns down, through 100 ohm. It crosses half DVDD, where the
sequencer's bridge switches, 2.5 ns into each period, as a 5 ns edge did. A square clock's corners are breakpoints,
after each of which ngspice restarts with a small step (note 19). Only CLK's bridge sees the pin, and the sequencer
uses the rising edge alone. The bridge reports a crossing at the first time point past it, so an edge may come up to
one 20 ns step late.

PD is released at 1.037 us, off the clock's edges, and the first code's slot ends at 9.037 us, after the wake-up
(5.0 us plus 0.2 us of synchroniser) and settling. Each later code has a 5 us slot (8 us in the settle bench), 2.5
to 2.6 us to the update edge and 2 us more to READY, and the output is averaged over its last 0.15 us, ending 50 ns
before the next change. READY must have been high for 0.2 us when a window opens. A missing, short or garbled
waveform, or a window without READY, is an error (exit 1), never a figure.

| bench | what it runs | figures | rows |
|---|---|---|---|
| function | code 1023 unmeasured, then twelve codes from 0 to 1023 | inl_max_lsb, offset_mv, gain_err_pct | function_tt, function_corners |
| msb | codes 0 and 1023 and both codes of each of the 31 MSB boundaries | dnl_max_lsb, step_min_lsb | msb_dnl, msb_monotonic |
| settle | 0 to 1023 to 0 into 2 pF | t_settle_us (the worse edge), t_settle_up_us, t_recover_us | settle |
| wake | PD released with code 1023 waiting, from the power-down operating point; the code again after REFRESH | t_wake_us, first_error_lsb, first_error_signed_lsb, final_mv | wake, first_conversion |
| offset | wake-up, code 1023 unmeasured, then one update at code 512 | vos_mv | offset (40 seeds) |
| supply | power-down from its operating point, hold at code 512, then power-down again | iavdd_ua, ipd_na (the larger of ipd_sleep_na and ipd_entered_na) | supply_active, supply_powerdown |
| droop | code 512 held for 200 us | droop_lsb_per_ms, i_top_pa, droop_at_limit_lsb | droop, droop_at_hold_limit |
| pdpulse | a 20 ns PD pulse between two clock edges, in hold at code 682 | out_before_mv, out_after_mv, change_lsb, t_back_us | none (a record) |
| loop | auto-zero loops at M = 0, 16 and 31, hold loop, open-loop gain | pm_az_m0_deg, pm_az_m16_deg, pm_az_m31_deg, pm_hold_deg, pm_deg, gbw_mhz, a0_db_010, a0_db_0225, a0_db_035, op_check_mv | phase_margin, loop_operating_point; phase_margin_low_supply in the buffer's configuration |
| noise | auto-zero phases at M = 0, 16 and 31, hold at code 512 | vn_frozen_m0_uv, vn_frozen_m16_uv, vn_frozen_m31_uv, vn_frozen_uv, vn_hold_uv, vn_uv, op_check_mv | noise (85 C) |
| probe | 10 us, PD released with code 1023 waiting | probe_out_mv | none, `make probe` times it |
| update | one code change, 0 to 1023, with the phase controls saved | none | none, `make plot` draws it |

The transfer function is fitted through its end points, codes 0 and 1023. LSB' = (V(1023) - V(0)) / 1023 and INL(k)
= (V(k) - V(0)) / LSB' - k, and at the 31 MSB boundaries DNL(32m) = (V(32m) - V(32m - 1)) / LSB' - 1 for m = 1 to
31. Settling and wake-up are timed from an edge until the output stays within 0.5 LSB of its final value, the mean
over the end of the slot, with the ideal LSB (VREFH - VREFL) / 1024. The settle bench times each slot from its
update edge, the first SOT closing in the slot. DIS brings OUT to VCM, code 0's level, before every update, so the
rise to 1023 is the full-scale step and the return to code 0 is only the recovery from the update's switching. The
wake bench compares with the same code converted again after a REFRESH 11 us after the release (the warm
conversion): t_wake_us is timed to within 0.5 LSB of that, and first_error_lsb is the first conversion's distance
from it. At code 512 (L = 0) the ideal output is Bus B itself,
so the offset is OUT - BUSB in hold. The supply bench starts from the power-down operating point, the state that a long
sleep reaches (note 52). Its figures are AVDD's mean current over the 0.5 us before PD is released (ipd_sleep_na), over
10 us of hold (iavdd_ua), and over the 0.5 us that end 5 us after power-down is asserted again (ipd_entered_na); the
power-down row takes the larger of the two power-down currents.

In hold OUT moves by -I_TOP / Ctot as charge leaks onto the floating top plate, so I_TOP = -Ctot dOUT/dt. The droop
deck writes the corner's Ctot as v(ctot_pf), the 32 units of 12.86 x 12.86 um at the corner's capacitance per area
(the kit's cap corners scale it by 0.9 and 1.1) plus the model's 40 aF/um of edge. It is 8.00 pF at typical and 7.21
pF at cap_bcs. The drift over the sequencer's hold limit is the rate times HOLD_CYCLES clock periods, with
HOLD_CYCLES read from rtl/gemsa_seq.sv.

The loop and noise benches use copies of gemsa_dac's leaf blocks (subcircuit dacphase in benches/dacphase.sp), wired
as in gemsa_dac with the buffer's INN, TOP, the buses and the plates brought out and with gemsa_dac's wire-load
estimates. Each control is held by a DC level, 1 kohm from DVDD or VSS. The references' 50 ohm, the IBIAS source,
the control drivers and the 2 pF load are the bench's.

The loop bench breaks each loop at the buffer's INN pin by Middlebrook's double injection, a 0 V source in series
for voltage injection and a current source into the pin side for current injection. Two AC runs give T from 1/(1+T)
= 1/(1+Tv) + 1/(1+Ti), while the loop stays closed for the operating point and every load stays in place. The phase
margin is 180 deg + phase(T) where |T| first falls through 1, interpolated in log f. A loop with no unity-gain
crossing prints an Error line and no pm_deg or gbw_mhz. The auto-zero loop (OUT through the AZ T-switch to TOP =
INN) runs at M = 0, 16 and 31, with the plates as at codes 0, 512 and 1023. The hold loop (OUT through the SO
switches, the bottom plates and 8 pF to TOP) runs at OUT = 0.10 and 0.35 V, and the worse is printed. pm_deg is the
worst of the five loops and gbw_mhz their lowest unity-gain frequency.

The hold loop has no DC path of its own. A bench-only DC source Vq, the charge that the array holds, and a
bench-only 1 Gohm from OUT to TOP set its operating point at OUT = VREFL + Vq. We use 1 Gohm, not 1 Tohm, because
TOP's fA-to-pA leakage through the open AZ switch moved OUT by about 5 mV at tt through 1 Tohm and would move it by
volts at fast_hot. Through 1 Gohm it moves OUT by less than 1 mV, and the corner it makes with the 8 pF array, 20
Hz, lies five decades below the crossover. op_check_mv is the worst |V(OUT) - expected| over the five loops'
operating points, VCM in auto-zero and VCM + Vq in hold. It includes the buffer's own offset of a few 0.1 mV, which
auto-zero removes in use. The open-loop gain uses one more buffer, with DC feedback through a huge L and a DC source
that sets OUT, and AC drive at INN through a huge C. It is read at 0.1 Hz with OUT at 0.10, 0.225 and 0.35 V.

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise bench is an estimate
from .noise. In the auto-zero phase at M = 0, 16 and 31 the charge that opening AZ freezes is the charge that the AZ
switch has brought onto TOP's net, the only conductive path onto it. A bench-only, noiseless 1 ohm in dacphase
between the switch block's TOP and the net reads that current, and the deck divides its noise by j 2 pi f Ctot, at
the corner's Ctot, and integrates the square from 1 Hz to 100 GHz (note 27). The figure holds the kT/C of the
switches and string on both plates, the buffer's own noise, and the charge on TOP's parasitic capacitance, the
buffer's input among it. The tap path's impedance and the AZ loop's margin both change with M, so each code is
integrated and the largest is taken. v(TOP, BUSB) would also count the bus switches' own thermal noise, unfiltered,
up to 100 GHz (note 15). The hold copy at code 512 has
SEL16 and every SO and SOT closed. Its only feedback is through Ctot, so a bench-only, noiseless 1 Gohm joins TOP to
OUT through a source equal to the held charge's voltage, BUSB - VCM. At the operating point OUT - BUSB is then the
buffer's raw offset, a few mV at most since .op has no auto-zero, while a hold loop out of its hold state sits 100
mV or more away, so the bench fails above 20 mV. The hold noise at OUT is integrated from 10 Hz to 100 MHz, and
vn_uv is the root-sum-square of vn_frozen_uv and vn_hold_uv.

The update bench feeds doc/update_tt.png, which tools/plot_update.py draws. Its top panel shows OUT and TOP. Its
bottom panel shows the controls AZ, SBT (the termination plate to Bus B, in the auto-zero phase), SA4 (the MSB
capacitor to Bus A) and SOT (the bottom plates to OUT, whose closing is the update edge). The phases DIS (AZ closed,
plates on OUT), AZ (plates on the buses) and UPD are marked from the controls' own edges.

### gm/ID tables

tools/gmid.py writes the gm/ID tables in circuit/gmid/ from which the buffer and the bias were sized. For each
device, corner and channel length, ngspice sweeps |VGS| from 0 to 1.2 V at |VDS| = 0.5 V, VSB = 0 and W = 10 um in
one finger, and reads the PSP model's own gm, gds, ids, vdss and cgg. The sweep is sampled at round gm/ID values on
its strong-inversion side, where gm/ID falls with |VGS|, into ID/W, gm/gds, |VGS|, vdsat and Cgg/W. To size a device
we pick gm/ID for the job and read W = ID / (ID/W), the intrinsic gain gm/gds, the headroom |VGS| and vdsat. PMOS
figures are magnitudes.

### Error model

model/gemsa_model.py computes all 1024 output levels from the parameters of one corner and mismatch draw, then INL
and DNL through the end points. model/bench.py takes those parameters from four short block runs on the same
netlist as the benches, with the array extracted. The array alone (model/array.sp) gives the 33 tap voltages from
an operating point and each plate's capacitance to TOP from a 1 MHz AC run with one plate driven at a time, and
TOP's own capacitance with the plates at AC ground. The buffer alone as a follower with a level shift
(model/buffer.sp) gives its input error e(OUT) from OUT = 0.10 to 0.36 V, from which the model takes the finite-gain
term. One update at code 512 through the real switches (model/inject.sp) gives the level that opening AZ leaves,
and the model keeps what the finite-gain term does not explain as the residue r, the same at every code. On the
first draw, two .noise runs give the charge frozen at auto-zero (code 0) and the hold loop's noise at OUT, added
as powers.

The agree bench runs the msb bench's stimulus on the whole circuit (model/agree.sp), saves the tap voltages in hold
and prints every array capacitor as the run drew it. The model then takes those taps and capacitors, the array's
wiring capacitance to TOP from the extracted netlist, and the buffer at the same corner and seed, so that model and
transistors see one mismatch draw. The bench prints the largest difference of the 31 MSB-boundary DNLs.

### Sequencer flow

flow/flow.sh runs rtl/gemsa_seq.sv through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform
ihp-sg13g2) to a routed design with extracted parasitics, at the 10 MHz clock with a 5 % derate on early and late
paths, timed at the slow (1.08 V) and fast (1.32 V) Liberty corners. The asynchronous inputs (CODE, PD, RST_N,
REFRESH) carry a 10 ns maximum delay to their first flops, which keeps the skew between CODE bits far below the
period that the two synchronising samples span; the switch controls must settle within 20 ns of the clock edge.
The settings that differ from the platform's are in flow/config.mk with their reasons: fillers only, the cells'
fanout limit on the clock tree, tracks on the cells' grid and 30 % of each layer held back in global routing.
flow/flowmeas.py reads the router's violations, the antenna check and the worse corner's slacks.

## Design failures

Each design failure met while building the circuit, with its cause and its fix.

### String, tap selector and array

1. **String unit too small for its matching budget.** The plan's 5 x 20 um rppd unit gives sigma(R)/R = 0.159 %
   against the 0.15 % budget: the plan counted only the sheet-resistance term of the kit's mismatch model, which also
   varies width and length. Fix: 6 x 23 um, 1006 ohm at tt, sigma 0.133 % (computed from the kit's model; a
   five-seed scratch run drew unit sigmas of 0.106 to 0.134 %).
2. **Switch resistance from a lone device.** A first estimate from a standalone 1 um switch (2.46 kohm at 2 um)
   differed from the 2 um switch in the block (2.09 kohm at 0.35 V, slow_cold): narrow-width effects. The block's
   comments carry the in-block figures.
3. **Transmission gates that only leak.** Below 0.35 V the PMOS halves of the planned transmission gates conduct at most
   0.14 % of the NMOS's conductance (1 Gohm on at slow_cold), while off each passes about 21 pA from its DVDD well and
   gate into the string and bus at fast_hot (scratch run: tap error 9.3 uV with them, 3.4 uV without). Fix: NMOS-only
   tap switches of 2/0.13 um (0.53 to 2.09 kohm at slow_cold over 0.10 to 0.35 V, budget 5 kohm); the plan's
   "64 transmission gates" are 64 NMOS switches, each with its own pair of input inverters.

### Switches, level shifter and sequencer

4. **d_cosim loses output bits above 31.** ngspice 45's Verilator shim reads an output bit as (1 << i) on an int, so
   in a 51-bit output vector bit 32 came out on bit 0's node (a probe deck). Fix: rtl/gemsa_seq_cosim.v has two output
   vectors of at most 32 bits (dout_hi, dout_lo); rtl/seq.mk checks their order in the generated header and fails if
   it changes. In an `a` instance the first node of a bracketed list is the vector's most significant bit.
5. **vlnggen exits 0 when Verilator or g++ fails.** Fix: rtl/seq.mk checks that the library exists and fails loudly.
6. **A TOP-side AZ device of 2 um injected -0.25 mV onto TOP** (scratch run, tt, 8 pF), over the 0.2 mV budget.
   Fix: 1.5/0.13 um, -0.18 mV at tt (-0.15 slow_cold, -0.22 fast_hot). Slowing its gate's fall cut injection by at
   most 10 % and, slower still, let the OUT side open first: dropped. The OUT-side device is gated by the TOP side's
   gate being low, so the T-switch opens TOP first with no clock.
   (The thin-oxide 1.5/0.13 um device was later replaced by a thick-oxide one: note 17.)
7. **READY fell one cycle before DIS** in the first RTL: fixed so that it falls at DIS.

### Buffer and bias

8. **Thin-oxide mirror load could not give the gain at OUT = 0.10 V.** Thin-oxide NMOS reach gm/gds of about 45 even
   at L = 4 um; a cascode then left the output node no room (A(0.10 V) = 36.7 dB at fast_hot); a thick-oxide mirror
   and output device left the pair 0.13 V (A = 46 dB). Fix: a folded-cascode first stage into a thick-oxide output
   device (A(0.10 V) >= 73.5 dB at every corner, loop bench).
9. **NMOS IBIAS switch starved the reference at slow_cold** (gate at 1.08 V): every current 10x low. Fix: PMOS switch.
10. **Mirrored currents 25 % high** from thin-oxide drain-voltage mismatch in the VBP copy. Fix: cascoded copy.
11. **GBW 1.69 MHz and slew 0.75 V/us** in early cuts. Fix: tail 18 uA, pair 400/1 um, sinks at L = 4 um, branch
    current 5 uA; Rz kept at 24 um (longer made the hold loop's |T| flat near 1 and its margin fall to 30 deg).
12. **Power-down current 111 nA at fast_hot** (thin-oxide switches, a mirror path, a long thin-oxide stack at
    VGS = 0). Fix: thick-oxide series switches under the current sources and PMOS switches in the bias: 2.5 nA.
29. **The planted clamp fault slipped under the droop row.** With the buffer of note 30 the fault (the AZ T-switch's
    clamp never closes) reads 0.233 LSB/ms on the droop bench at fast_hot, under the row's 0.5, where the earlier
    buffer read 0.869. Its held output lands at 77.7 mV instead of 50.2 mV, so TOP sits 22 mV from MID instead of
    49 mV and leaks less. The same fault moves the function bench at tt to INL 756 LSB (gain error -99.99 %; 647 LSB
    with the final pair of note 30, in the CI run). Fix:
    the fault entry aims at function_tt; the buffer was not shaped to make the fault show.
30. **Margin before the buffer is drawn.** The closing run of the specification left 3.7 % on noise (67.4 uV),
    5.4 % on AVDD current (47.3 uA) and 12 % on phase margin (61.6 deg). The project's goals ask for 59.5 uV, 45 uA,
    63.3 deg, 1.5 us of settling and 7.5 us of wake-up. Three recorded attempts, each a commit, with the worst
    corner's figures (signoff sim, one bench at one corner; noise at 85 C, fast_hot its worst corner throughout):

    | attempt | change | noise (uV) | PM (deg) | AVDD (uA) | settle (us) | wake (us) |
    |---|---|---|---|---|---|---|
    | before | the specification's buffer | 67.4 (70.4 under note 27's measure) | 61.6 | 47.3 | 1.108 | 6.10 |
    | 1 | tail 22 to 18 units, sinks 14 to 12, output stage 14 to 15, XN 210/2 to 110/1 um, pair L 1 to 0.5 um, Cc 13.5 to 15.9 pF, XCO 10 to 16.5 pF, Rz 38 to 34 um | 58.65 (60.74 under note 27's measure) | 67.6 | 44.3 | 1.433 | 6.42 |
    | 2 | pair 400 to 200 um (280 um read alike) | 59.93 | 69.0 (fast_hot) | 44.3 | 1.48 | |
    | 3 | pair 200/0.5 um and Rz 34 to 30 um | 59.46 | 64.3 (fast_hot) | 44.3 | 1.452 | |

    Attempt 1's figures came from the noise bench's first measure, before note 27; under the charge measure and the
    RC-extracted array its noise read 60.74 uV, over the goal, which attempts 2 and 3 then addressed. Side runs with
    attempt 2's 280 um pair: Rz 30 um alone gave 59.47 uV, 63.6 deg and 1.433 us; XCO 19 pF with the output stage at
    16 units and the tail at 17 gave 59.54 uV and 1.75 us; Cc 17.5 pF with the same currents gave 59.78 uV and 1.54
    us. The noise splits into the frozen part (44.0 uV; kT/C on the 8 pF alone is 24.9 uV at 85 C) and the hold
    loop's (40.0 uV), and every lever that lowers it costs slew, so settling or phase margin. The closing run's
    figures for attempt 3 are in the README. The goals hold on the schematic buffer with little to spare: a rough
    allowance of 200 fF on N1 and NZ and 100 fF on each fold node (attempt 1, reduced decks) cost about 0.6 uV of
    noise, 1.4 deg and 40 ns of settling, so the drawn buffer must keep those nodes short.
31. **The model's residue run read the buffer's slow tail.** With the buffer of note 30, 4 of 40 model draws at
    slow_cold stopped on the inject run's own check: OUT still moved 17 to 25 uV in the last 0.15 us of its 1.5 us
    hold (model bench in a whole sign-off run). On the worst draw the residue read 107.2 uV at 1.5 us, 85.9 uV at
    2.5 us (drift 1.0 uV) and 82.3 uV at 3.5 us (0.3 uV). A residue the same at every code moves no INL or DNL, but
    the run must be settled to be a figure. Fix: the model's residue run holds for 3 us.

### Whole circuit and benches

13. **Operating point at reltol 1e-5.** With the first tolerances (reltol 1e-5) the whole circuit's operating point
    failed every stepping method; ngspice's transient fallback then left the d_source stimulus unknown (0.6 V on every
    pin) and the sequencer in reset for the whole run (the first 10 us probe ended at 0 V). Fix: reltol 1e-4 (the
    operating point converges by gmin stepping), vntol 0.1 uV, abstol 0.1 pA; the halved-tolerance check is below.
14. **Operating point in power-down with mismatch at 1.08 V.** Two of the offset bench's draws at tt never got past
    repeated stepping failures: the bench's IBIAS source, 1 uA x tanh(V/50 mV), left the opened pin with no DC path.
    The bench source was given a 100 Mohm output resistance (benches/fixture.sp): a lone operating point of that draw
    then converged by source stepping, but inside the transient XSPICE repeats the operating point at each digital
    event and it failed again, dozens of times. Fix: every transient bench starts with uic, from all nodes at 0 V with
    power-down asserted, as at power-up, and the first microsecond in power-down lets supplies and bias come up; that
    draw then ran in 38 s (vos_mv 0.117).
15. **The noise bench's frozen part read 200 uV** because v(TOP, BUSB), the plan's quantity, also counts the bus
    switches' own thermal noise, unfiltered, up to 100 GHz. Fix: the frozen charge as V(TOP) - sum(Ci V(Bi))/Ctot,
    45.5 uV at tt, 85 C. The hold-loop DC path is 1 Gohm, not the plan's 1 Tohm: TOP's pA leakage at fast_hot through
    1 Tohm would move the operating point by volts.
16. **Output noise 113.9 uV against the 70 uV limit** (noise bench, tt, 85 C; the hold loop gave 104 uV of it). Each
    device's noise, integrated from the noise plot's spectra in scratch runs (ngspice's own per-device totals for
    these models each exceeded the total), showed a density flat at about 25 nV/rtHz to about 6 MHz. Below the
    loop's crossover it came from the pair and what is folded onto it: sinks in weak inversion at a gm above the
    pair's, the mirror, the tail and the bias unit as common mode. Above the crossover Cc shorts the output stage
    into a diode, so its own noise runs on up to gm2 / C(OUT), about 15 MHz: roughly kT/C(OUT) (1 + gmL/gm2 + Rz gm2),
    and XL 49, Rz 47, XN 41 uV of the hold loop's 104. Fix: 10 pF from OUT to VSS inside the buffer, Rz 38 um; the
    output stage's load degenerated by 0.25 V of rppd (its power-down switch moved above it) on its own degenerated
    unit; sinks and mirror degenerated (0.15 and 0.085 V), the sinks from their own degenerated unit with a cap
    across its resistor; tail 22 uA with about 2.8 uA cascode branches and Cc 9.8 pF (same GBW, more gm1). Noise
    bench at 85 C: vn_uv 62.7 (tt), 60.0 (slow_cold), 66.3 (fast_hot); loop bench: PM 66 to 75 deg, lowest GBW
    2.16 MHz (AZ loop, fast_hot); settle bench at tt 0.90 us (a rising step now slews at about 0.6 V/us, was
    0.48 us); supply bench 47.3 uA at tt, 8.9 nA in power-down at fast_hot. The MIM area of the buffer grows from
    about 5,300 to 15,000 um2. Met on the way: a cascode bias raised less than the sinks' drop left the sinks 0.08 V
    at slow_cold (0.77 mV offset), fixed with equal resistors; the sinks' unit fed from behind the mirror's
    power-down switch ran 9 % low, fixed by feeding it from AVDD; a load unit copied through a resistor unequal to
    the sinks' unit ran the load at 12.8 uA instead of 14, fixed by equal units. The buffer's VBN pin is no longer
    used inside it (the pin stays, so the wiring of gemsa_dac and the benches is unchanged).

17. **The thin-oxide TOP-side AZ device leaked 1.46 pA per mV of TOP - VCM at fast_hot** (scratch run, ff, 85 C,
    1.32 V): 0.8 pA at the buffer's systematic -0.57 mV of that time and 2.9 pA at 2 mV, against the plan's 1 pA budget
    for TOP, so the held output's droop hung on the buffer's offset. Fix: XAZ1 thick oxide (sg13_hv_nmos 1.5/0.45 um),
    0.014 pA per mV. At a given Ron it injects about six times the charge, so it is kept narrow and the T-switch's
    series Ron at 0.10 V is 5.1 kohm at slow_cold, above the plan's 1 kohm: the budget's purpose, the AZ loop's
    stability, still holds (loop bench, pm_az_deg 66 deg at fast_hot in the CI run). TOP steps by -0.11 mV at tt and
    1.08 V when AZ opens (-0.09 slow_cold, -0.20 fast_hot; scratch runs with the buffer before note 16); the droop
    bench at fast_hot reads 0.015 LSB/ms (CI run, schematic).

18. **The auto-zero loop kept 49 to 52 deg of phase margin at the code ends** (review D1), while the loop bench,
    with 5 kohm resistors standing in for the string and tap selector at code 16, read 66 to 78 deg. At M = 0 every
    plate sits on Bus B, which is the VREFL pin through one tap switch, and at M = 31 the data plates sit on Bus A,
    the VREFH pin through one: a stiff bus makes the 8 pF array an AC ground behind the AZ T-switch's 4 to 5 kohm, a
    pole near 4 MHz, against a 2.2 to 2.8 MHz crossover with Cc at 9.8 pF. The loop bench now loads the loop with the
    real string and tap selector at M = 0, 16 and 31 and prints the worst. Attempts (scratch runs, schematic):
    Cc 12.2 pF with Rz 40 um and a 2.25 um XAZ1; Rz 50 um with Cc 12.2 pF, 63 deg at fast_hot but 48 deg in the hold
    loop at slow_cold (Rz gm2 is about 1.8 times higher there, which flattens |T| near 1); a 2.25 um XAZ1 alone, 3.7
    deg more at fast_hot for about 1.5 times the injection. Fix: Cc 13.5 pF (cap_cmim 95 x 95 um) with Rz back at
    38 um and XAZ1 back at 1.5 um, which lowers the crossover. Loop bench with the extracted array: pm_deg 61.6 deg
    (slow_cold, M = 0), 61.7 (fast_hot, M = 0), 63.9 (tt, M = 0); the hold loop 75.0 to 85.7 deg; lowest GBW
    1.82 MHz (fast_hot). A rising full-scale step slews more slowly, at about 0.5 V/us.
19. **CI's CPU time, about 200 CPU-minutes** (review D2), with the msb bench at 80 time points a 100 ns clock cycle.
    The points went to the clock: each corner of the bench clock's PULSE is a breakpoint, after which ngspice
    restarts at a tenth of the step before it, and with XSPICE devices present ngspice lowers trtol from 7 to 1
    unless xtrtol is set. At chgtol's default of 1e-14 the CLK pin's 10 fF behind 100 ohm also failed the
    truncation test at every clock corner. Fix, in steps (msb bench, tt, extracted array): xtrtol 7, chgtol 1e-12, a
    20 ns largest step, 5 ns clock edges, 741 s (76,308 time points); then the clock as a triangle whose rising
    crossing of half DVDD falls where the 5 ns edge's did, 407 s (23,481 points), no level moved by more than 4.1 uV.
    In hold the triangle leaves 5 time points a cycle, set by the 20 ns largest step, against about 23. The
    halved-tolerance run with all of this is below. Not taken: a 50 ns largest step (a 19 us cut of the msb bench,
    3.5 times faster) let CLK's bridge, which reads the pin only at time points, miss the clock, and the sequencer
    never woke; a sine clock gave no fewer Newton iterations on the probe (3,539 against 3,458); vntol 1e-6 (the
    default) saved 9 % on the msb bench at tt; a 33 ns largest step saved 20 % but the bridge then saw the clock up
    to 33 ns late and READY rose too late for the first window (the bench's post failed, as it should).
    The first clean-clone CI run with all of this, eight simulations at once on eight cores, used 104 CPU-minutes
    (6,238 s of user time for set-up, build and `make test`; 22 minutes of wall time), over the 90 asked: beside
    each other the runs slow each other down (msb bench at tt 532 s in that run, 414 s alone; an offset draw about
    15 s against 10.6 s). Fix: `make test` runs at most four simulations at once. The closing run's figures are in
    the README.
20. **The loop bench took about 4.4 CPU-minutes a corner** once it carried five copies of the whole DAC with the
    real string, tap selector and extracted array (loop bench at tt, slow_cold and fast_hot: 796 s of user time).
    Its matrix is large and sparse. Fix: the deck solves with KLU, 168 s instead of 267 s at tt with every figure
    equal to eight digits. (The noise bench keeps the default solver: KLU breaks .noise in this ngspice.) Since note
    28 every bench solves with KLU, set once in the configurations.
32. **Copies in one matrix cost more than the copies alone.** Drawing the buffer adds a configuration whose row is
    the loop bench at every corner, and `make test` stood at 81 CPU-minutes of its 90. The loop bench held five
    copies of the DAC, the noise bench four, each in one matrix, and each sweep solved all of them although one
    loop was driven. Fix: each deck holds one loop at a time, chosen by a parameter under `.if`, and steps through
    the loops with alterparam and reset. At tt (`signoff sim`, one run alone) the loop bench took 30 s against 118 s
    of user time on the schematic array, with every printed figure equal and loop.dat within 0.002 dB and degrees;
    the noise bench took 23 s against 136 s on the RC-extracted array, with every printed figure equal (the hold
    operating point's check moved from -0.0254 to -0.0263 mV, a different path to the same solution).

### Unit array layout

21. **pSD.b at the tie strip.** The first substrate-tie strip left a notch in pSD, which the kit's DRC flagged as
    pSD.b. Fix: each strip's pSD is one rectangle over its Activ with 0.1 um to spare on every side.
22. **The wide-metal space check missed gaps between two wide lines.** The project's rule script first measured
    spaces with KLayout's shielded check, in which the coincident edges of a line and its own wide part hide every
    gap between two wide lines. Fix: the check runs unshielded; the test cases hold a wide line on either side.
23. **An LU.b test case measured from the wrong edge.** The generated 19.9 and 20.1 um cases first placed the tie
    at that distance from the N+ area's near edge, so both passed; the rule counts every part of the N+ area. Fix:
    the N+ area's far edge lies at that distance, and the 20.1 um case fails.
24. **A linear gradient leaves one unit's share at the odd taps.** The string is folded so that a linear gradient
    across it cancels at the even taps; at the odd taps it leaves one unit's share, at most 0.40 LSB for a gradient
    of 0.01 % per um (computed from the placement, not simulated). The extracted msb bench at tt reads its largest
    MSB-boundary DNL at boundary 32 (0.028 LSB), where Bus B is the VREFL pin itself. The fold itself went with
    note 26, whose long joints cost far more than the gradient it cancelled.

26. **The string's wiring was part of the divider (review finding E1).** The first array folded the string about
    its middle, so consecutive units sat up to 248 um apart, and each series joint was the tap's own Metal2 track,
    0.5 um wide and k x 8 um long, carrying the string's 7.7 uA. The reference straps were 0.5 um lines of 24.9 and
    46.5 ohm. Every bench simulated the array extracted with capacitance only, which hides all of it. Extracted with
    wire resistance and solved alone (taps bench, tt, on the folded layout), the taps sat up to 5.96 LSB below an
    even division of the reference pins, at tap 17, alternating between odd and even taps, while the MSB-boundary
    steps stayed within 0.07 LSB. Fix: the two-row serpentine above, with short joints across neighbouring heads,
    tap tracks that carry no string current and 2.5 um reference straps; the array is extracted with wire
    resistance (parasitics = "rc") in both configurations. The taps bench now reads at most 0.0125 LSB at tt, 0.0115
    at slow_cold and 0.0138 at fast_hot, all at tap 31, the 0.4 ohm of each reference strap (row string_taps, 0.1
    LSB). With the RC netlist in the whole circuit the function bench at tt reads INL 0.062 LSB, against 0.051 on
    the capacitance-only one. A planted layout fault, the turn drawn as a 0.2 um Metal2 line round the east dummies,
    passes DRC and LVS and reads 0.18 to 0.22 LSB on the taps bench.
33. **Two layout builds at once failed.** The kit's PCell library writes each preprocessed PCell module to the
    system's temporary folder under a fixed name and deletes it after the import. The sign-off builds its fault
    copies side by side, and one build deleted the other's file (FileNotFoundError on /tmp/bondpad_code_pre.py):
    the string-width fault's build failed in a CI run, and one of two local runs of the array's faults failed the
    same way. Fix: layout/pcells.py gives the library a private temporary folder; two fault runs after it passed.
27. **The frozen noise read the extracted wiring's own noise.** With the array extracted with wire resistance, the
    noise bench's first measure of the frozen charge, V(TOP) - sum(Ci V(Bi)) / Ctot at the array's ports, read
    126.4 uV at tt (123.2 to 126.4 over the three codes, against 41.5 to 42.1 on the capacitance-only netlist). The
    extracted wiring's resistors, 0.001 to 46 ohm with fF at their nodes, make white noise at the ports up to THz,
    which the integration to 100 GHz counted, while they move no charge onto TOP's net. Fix: the bench reads the
    current that the AZ switch brings onto the net through a noiseless 1 ohm and integrates it as charge on Ctot. A
    resistor it is, since a current-controlled source on that branch stopped the operating point of the RC netlist
    at every stepping method. On the capacitance-only netlist at tt the new measure reads 45.7 uV where the old one
    read 42.1: it also counts the charge on TOP's parasitic capacitance, the buffer's input among it, which the old
    one left out. On the RC netlist it reads 45.7 uV too. A test in tests/test_dacmeas.py runs the deck's own lines
    on a resistor charging 8 pF and finds kT/C, 24.86 uV at 85 C, within 1 %.
28. **Wire resistance slowed every whole-circuit run.** The RC netlist adds about 520 resistors and 1,000
    capacitors. The function bench at tt took 63.0 s against 43.7 s on the capacitance-only netlist, the msb bench
    289 s (run beside each other on one machine). Fix: KLU for every bench, in the configurations' options: the
    msb bench took 233 s beside the default solver's 289 s, with every figure equal to 1e-6 LSB, and the function
    bench 55.6 s. The .noise decks set the default solver back.

### Buffer and bias layout

34. **The bias's two substrate ties met only through the substrate.** The first bias layout had a tie strip under
    the mirror row and one between the cascodes and the PMOS well, joined by no metal; LVS (Magic and netgen through
    the sign-off) did not take the substrate as a wire between them. Fix: Metal2 straps through the dummy pairs
    join the ties.
35. **Contacts half a grid step off.** The tie helpers centre their row of contacts in the strip, so a strip whose
    length is off the 10 nm grid puts every contact 5 nm off; the kit's DRC flagged 232 shapes. Fix: the middle
    tie of the bias starts and ends on the 10 nm grid.
36. **Cascodes drawn in narrower fingers lost open-loop gain.** The first buffer layout drew XC1 and XC2 as four
    3 um fingers each, where the schematic has one 12 um finger. Extracted, A(0.10 V) at tt read 79.1 dB against the
    schematic's 81.9 dB; the schematic with the same four fingers read 79.7 dB, so the finger width, not the wiring,
    cost it. Fix: each cascode one 12 um finger, as in the schematic (81.7 dB extracted). Every device keeps the
    schematic's finger width; the bias's XMP is one 10 um finger like the buffer's VBP units.
37. **The buffer's AVDD wiring starved its current sources.** With the buffer extracted with wire resistance, the
    whole circuit's AVDD current at tt fell from 44.26 to 42.93 uA (supply bench), the phase margin at fast_hot
    from 64.3 to 63.06 deg, under its 63.3 deg goal, and settling at slow_cold rose to 1.4975 us. An operating
    point of the bias and buffer alone showed why: AVDD at the VBP units' sources sat 1.45 mV below the pin, through
    0.3 um Metal3 and Metal4 tracks carrying all 42 uA, and every unit that copies the bias's XMP at gm/ID 20 lost
    about 3 % of its current. The same loop run with the AVDD wire resistors shorted read 63.57 deg. Fix, in the
    layout: a 7 um Metal3 AVDD plate from the pin over the rows, the VBP row's tie strip stacked up to it every
    6 um, and a 1.5 um riser for the switch row. Extracted at the goals' worst corners (one bench at one corner):
    44.05 uA at tt, 63.54 deg at fast_hot, 1.4675 us at slow_cold, 58.83 uV at fast_hot. The top level must feed
    AVDD to the bias and the buffer on as wide a strap, since VBP is a voltage shared between them.
38. **The extracted buffer made every whole-circuit run half as long again.** The first clean-clone CI run with the
    buffer and the bias drawn, the buffer extracted with wire resistance in every whole-circuit row, used 94.3
    CPU-minutes (5,657 s of user time), over the 90 allowed. The msb bench took 348 s a corner against 221 s in the
    array's configuration, where the buffer is still its schematic, and an offset draw 8.8 s against 6.7 s. Magic
    extracts each gate finger as a device, so the buffer's 35 schematic devices become 147 MOS instances beside the
    rest of the circuit's 340 or so; on the function bench at tt (`rusage all`, three runs side by side) the matrix
    load took 33.1 s with the schematic buffer, 49.9 s extracted with capacitance and 52.9 s with wire resistance,
    and the factorisation 3.7, 4.9 and 9.4 s (39.9, 59.3 and 67.8 s of user time in all). Fix: in the whole-circuit
    configuration the buffer is extracted with capacitance only, and its own configuration keeps the wire
    resistance, with its phase-margin row at every corner and the phase-margin goal. With capacitance only, against
    wire resistance (one bench at its goal's worst corner): function INL at tt 0.0984 against 0.0987 LSB, phase
    margin at fast_hot 63.91 against 63.54 deg, noise 58.81 against 58.83 uV, settling at slow_cold 1.461 against
    1.468 us, AVDD current at tt 44.26 against 44.05 uA. No accuracy figure moves; the margins move by under 0.6 %,
    which the buffer's own configuration still bounds.
39. **The planted string fault cost 7 CPU-minutes.** The string-width fault was aimed at the model's yield row,
    which reruns its 40 draws for the fault (414 s in that run). Fix: a project row on the model with no mismatch
    draw, its INL at every corner within the specification's 1 LSB (0.021 LSB at tt), one block-level run a
    corner. With the fault it reads 3.165 LSB at slow_cold (`signoff sim` on a patched copy); the fault still moves
    a figure of the model, and the yield row still runs its 40 draws without it.
40. **The fold nodes shorted in the first buffer layout.** The two sink rows are mirrored about the channel between
    them, and a drain's Metal2 drop in one row stood at the same x as the facing row's, so F1 and F2 met on
    Metal2. LVS (the sign-off's, Magic and netgen) refused the layout. Fix: the two rows' drain drops sit at
    different offsets within their devices (3.6 um in the lower row, 5.4 um in the upper).

### Review repairs after the buffer was drawn

41. **The first conversion after wake sat 0.12 LSB off a warm conversion (review G1).** The wake bench now converts
    its code again after REFRESH in the same run and prints the first conversion's error against that warm one.
    With the power-down clamps of note 43 and the buffer on its schematic, code 1023 read 0.123 LSB low at tt. VBL,
    XL's gate, was the cause. XLU's 1 uA diode is degenerated by XRLU (250 kohm) with XCLU (1 pF) across it, and
    when OUT steps, XL's gate capacitance to OUT kicks VBL by about 9 mV. The kick decays in two parts, the second
    about 0.7 us long through XRLU, XCLU and XL's gate. The offset that each auto-zero stores follows VBL's slope,
    about 19 uV per mV/us: at the end of the first auto-zero VBL still fell by 0.3 mV/us from its wake-up, and at
    the end of the warm one it rose by 0.5 mV/us after the discharge's step from 0.35 V to VCM. A longer wake-up
    therefore hardly helped: 0.106 LSB with WAKE at 40 cycles, 0.101 at 50. Capacitance on VBL made it worse (5 pF
    to TM 2.28 LSB, 1 pF 0.40; 4 pF from VBL to XL's source lowered the noise but slowed the wake-up, 0.97 LSB).
    XCLU alone sets it: 0.5 pF 0.079, 0.25 pF 0.060, none 0.042 LSB. Each step of XCLU costs noise at fast_hot
    (noise bench, same netlists): 59.19 uV with 1 pF, 59.64 with 0.25 pF and 59.94 with none, against the 59.5 uV
    goal, which the drawn buffer meets about 0.65 uV lower (note 38's table). Fix: XCLU 0.25 pF (13 x 13 um), 0.060,
    0.049 and 0.039 LSB at tt, slow_cold and fast_hot on the schematic. A project row bounds the figure at 0.5 LSB
    at every corner, with a goal of 0.1 LSB. The function and offset benches now convert code 1023 before their
    first measured code, so that their figures carry no wake-up error.
42. **The auto-zero loop lost its phase-margin goal with DVDD at 1.08 V (review G2).** The loop bench at fast_hot with
    AVDD and DVDD both at 1.08 V gave 58.6 deg at M = 0, against 63.9 deg at the corner's 1.32 V. XAZ1's gate, and
    the tap switches', are driven from DVDD, and XAZ1's resistance with the 8 pF array makes the loop's second
    pole. Fix, the first attempt: XAZ1 3 um wide (two 1.5 um fingers), 65.0 deg at that crossing, 68.6 at fast_hot
    and 77.5 at slow_cold (2.2 um gave 62.6 deg at the crossing). It doubles the auto-zero's injection: the offset
    bench at tt over 8 draws read 0.270 mV for the mean plus three sigma against 0.143 mV (limit 0.5 mV), and the
    noise at fast_hot 58.75 uV. The crossing is a row of the buffer's configuration at every corner, with the
    phase-margin goal.
43. **Power-down left buffer nodes to leakage (review G3).** With VBP at AVDD and the switches open, VSN, VCN, TAIL,
    TD, VBL and the mirror's supply TM with SM1, SM2 and SLU behind it had no DC path, and the bias's NC none
    between its off cascode and the open XMSW. They drifted for the whole of a power-down, and the state a long
    sleep reaches was never simulated. Fix: a 0.5/0.13 um NMOS clamp with its gate on PD on each of VSN, VCN, TAIL,
    TD, VBL and TM in the buffer and on NC in the bias. The wake bench now starts from the power-down operating
    point, without uic. That first fell back to a transient operating point at fast_hot: ngspice's default of 100
    Newton iterations is too few once the sequencer's d_cosim and its bridges drive about 120 static inverters
    (the analog macro alone, every control on an ideal source, solved at once), so the deck allows 1000, and the
    bench's post fails the run if ngspice falls back. Before the TM clamp the same operating point met a singular
    matrix at XRLU's and XLU's internal nodes at any corner. With it, the first iteration at tt still meets one at
    an internal node of XRLU's resistor model, and gmin stepping then solves it.

### Tap selector, LSB switches and level shifter layout

44. **The PMOS cells' own pSD came too close.** The kit's pmos PCell draws its pSD 0.18 um beyond its Activ, so two
    PMOS 0.4 um apart in the tap selector left 0.04 um between their pSD (pSD.b, 32 errors), and the level
    shifter's at a 1.8 um column pitch 0.26 um. Fix: one pSD box over both PMOS of each tap selector slice; the
    level shifter's PMOS 1.9 and 1.8 um apart.
45. **Small rule slips in the level shifter and the bias.** A stacked Via1 and Via2 pad of 0.3 x 0.3 um is under
    Metal2's 0.144 um2 (M2.d): pads at least 0.5 um long. Via1 on a thick-oxide drain bar stood at the bar's end
    (V1.c1): the bars grow 0.15 um past it. The bias's 30.78 um tie strips put their end contacts 0.06 um from the
    Activ's end (Cnt.c): the strips keep 0.1 um clear of contacts at each end.
46. **Tie strips whose length is a whole number of contact pitches.** In the LSB switches a strip 0.16 um over a
    multiple of the 0.5 um pitch left its end contacts without Activ enclosure (Cnt.c). Fix: strips 0.46 um over a
    multiple of the pitch. A 0.6 um via stack on the 0.5 um TOP bar left a notch (M1.b): a 0.5 um stack, flush.
47. **TOP coupled 0.1 fF to XAZ1's own gate.** TOP's via stack and its TopMetal1 pad first stood over XAZ1's
    poly: 0.099 fF from TOP to G1. TOP now leaves east of the device before it climbs (0.055 fF). What remains is the
    contact strip beside the gate inside the device, which no wiring moves; with XAZ1 3 um wide it is 0.111 fF. G1
    switches once, as auto-zero opens, alike at every code, so its charge is part of the offset, and the coupling
    bench counts it as quiet. Every other control line couples nothing to TOP in the extraction (0 fF at every
    corner, coupling bench in signoff/gemsa_lsbsw.toml); the planted fault's gate line under TOP's strap couples
    3.06 fF.
48. **Fault patches that no longer applied.** The buffer's pair-finger patch applied only with a 68-line offset once
    the layout helpers moved to layout/draw.py, and the LSB switches' patch stopped applying when XAZ1 was redrawn.
    Fix: both regenerated with the same slip; the sign-off still catches each (LVS, and the function row at 1.54 to
    2.24 LSB).

### All six blocks drawn

49. **The sequencer's flow failed under the parallel sign-off.** The first sign-off run with the block configurations
    beside the whole circuit's (make -j2 at the top) failed the flow bench: the kit's flow stopped with "No rule to
    make target 2_1_floorplan.sdc". The flow's make inherited the calling make's job slots through MAKEFLAGS, and its
    own rules race when run in parallel. Fix: flow/flow.sh clears MAKEFLAGS, MFLAGS and MAKELEVEL before it calls the
    flow; run alone with MAKEFLAGS set to -j2 it then routes in 59 s.
50. **A planted fault that no longer reached the simulation.** The AZ-clamp fault patched circuit/gemsa_lsbsw.sp, but
    with the LSB switches drawn every whole-circuit bench simulates their extracted layout, so the function row at tt
    read 0.028 LSB under the fault and the sign-off reported it uncaught. Fix: the patch changes the clamp's gate
    net in the schematic and in layout/gemsa_lsbsw.py alike, and the fault run builds the layouts again; LVS and DRC of
    the patched block pass (signoff/gemsa_lsbsw.toml, --only drc,lvs, on a patched copy).
51. **Settling lost its goal with the LSB switches drawn.** With all six blocks extracted the settle bench read
    1.5225 us at slow_cold against the 1.5 us goal (1.4825 us with only the tap selector drawn; tt 1.226, fast_hot
    1.293). Two causes, measured on copies of that run's decks at slow_cold: the LSB switches' extracted wiring
    capacitance (with it removed, 1.4675 us), and the bench's time grid. The sequencer sees the triangle clock cross
    its threshold only at the next analog time point, so each phase edge lands up to one time step (at most 20 ns)
    late, and the state at the update edge moves with the grid. With a 2 ns maximum step (1 ns print step) the same
    decks read 1.509 us with the parasitics and 1.502 us without: the circuit itself sat at the goal, and the bench's
    figure carries about 15 to 45 ns of grid error. Every attempt below is a copy of the closing run's decks with the
    extracted buffer's XCO and Cc edited in its netlist; figures are the bench's (settle at slow_cold, noise at
    fast_hot, phase margin of the AZ loop at M = 0 at fast_hot and at the 1.08 V crossing, first conversion at tt):

    | attempt | XCO, Cc (pF) | settle, us | noise, uV | phase margin, deg | first conversion, LSB |
    |---|---|---|---|---|---|
    | as drawn | 16.5, 15.9 | 1.5225 | 59.105 | 68.6; 65.1 | 0.075 |
    | 1 | 14, 15.9 | 1.359 | 60.33 | 70.9; 67.3 | |
    | 2 | 15.5, 15.9 | 1.4675 | 59.56 | 69.5; 65.9 | |
    | 3 | 14, 19 | 1.118 (tt 1.443) | 58.74 | 76.3; 72.8 | 0.124 |
    | 4 | 15, 16.8 | 1.4475 (tt 1.388, fast_hot 1.298) | 59.24 | 71.7; 68.2 | 0.087 |

    A smaller XCO ends the slew sooner and rings less, but the output stage's noise band widens (note 30); a larger Cc
    takes back the frozen noise, but slows the loop at tt and fast_hot, and the first conversion after wake then
    misses its 0.1 LSB goal (attempt 3, which also needed a third MIM piece). Fix: attempt 4, XCO 15 pF and Cc
    16.8 pF, Cc's two halves widened to 105.2 um (at most 5625 um2 each, MIM.g), the output capacitor's halves 38.46
    um tall with a Metal5 VSS plate up to the filter capacitors' bottom plate. The closing run's figures are in the
    datasheet.
52. **The supply bench ground through power-down at tt (review G3's record).** With the clamps of note 43 and all
    six blocks drawn, the supply bench at tt took 202,070 Newton iterations and 1,233 s for 7,512 time points in the
    first full sign-off run of this change (commit d0b81aa), against 18,355 iterations and 126 s at fast_hot. Before
    the clamps, with three blocks drawn, it had taken 116,818 iterations and 283 s. Copies of the tt deck cut short
    (scratch runs with every node saved) put the cost in the power-down after the hold: 5,259 iterations to 20.03 us,
    18,641 to 32 us, 94,549 to 45 us. Over the whole power-down a time point took about 27 iterations, and near
    41.5 us and 52 us, with the clock flat, the step fell below 0.1 ps for 1,131 and 1,541 time points. Four nodes
    still drift there, held only by subthreshold conduction and leakage: BUSA and BUSB, with every tap switch open
    (88 and 82 mV over the 50 us); SL, the output stage's source behind its open power-down switches (67 mV); and
    G3X, a series node of the auto-zero logic (20 mV). Tying those four to VSS through 1 Gohm in a copy halved the
    iterations to 45 us (44,232). The rest belongs to the power-down state at 27 C, where every device's leakage is
    small. The clamps of note 43 had made the power-down operating point solvable, but the bench still started from
    uic. Fix: the supply bench starts from the power-down operating point (no uic, 1000 Newton iterations allowed,
    and the post fails on a fall-back, as in the wake bench). Its current there is the current after a long sleep.
    That operating point has every switch open: the sequencer's d_cosim outputs are low at DC and take their reset
    state (AZ and every SO closed) in the first nanosecond of the transient, so the sleep window opens 0.44 us after
    that. The bench then releases PD and holds code 512 as before, and enters power-down again for 5 us. At fast_hot that
    5 us figure is within 0.5 % of the one 50 us after entry (24.54 against 24.43 nA). The row takes the larger of
    the two power-down currents. After the fix, one bench at one corner each: 11,306 iterations and 58.8 s at tt, and
    6,942 and 34.4 s at fast_hot. The power-down current is 0.567 nA asleep and 0.819 nA 5 us after entry at tt, and
    24.43 and 24.54 nA at fast_hot. In the closing run on 51e397a, before the clamps, it was 8.9 nA at fast_hot.
    Each clamp carries the off current of the devices between its node and AVDD, which is the likely cause of the
    rise; that was not traced device by device. The four drifting nodes are left without clamps, since each has a DC path and the operating
    point solves.
53. **CI's cost over its budget.** The budget is 320 probes: the sign-off's user time over a `make probe` run's,
    the least of three on the same machine. On this machine the probe took 29.38, 32.67 and 27.54 s of user time,
    run one after another on an idle machine. The sign-off (`make signoff`) took 14,155 s of user time and 43 min 42 s
    on d0b81aa, and 12,331 s and 32 min 22 s after the attempts below: 448 probes. The closing clean-clone CI run
    (.ci/run on cd23e6e, set-up to verdict) took 11,878 s and 31 min 16 s: 431 probes; a second one on bc3c3d0,
    which changes only documents, 10,835 s and 28 min 24 s: 393 probes. The whole clean-clone CI run on
    1ad29d1 had taken 296 (7,107 s against a 24 s probe on another machine). Three causes, measured or counted:
    (a) Eight simulations at once. Eight copies of the probe's deck run together took 19.0 to 24.0 s of user time
    each (mean 22.1 s), against 17.55 s for one alone: 26 % more. The probe is taken alone.
    (b) The first-conversion repair (note 41). The offset bench grew from 9.1 to 14.1 us, and it runs 80 times:
    about 400 simulated us more, about 900 s.
    (c) The three new block configurations and the low-supply rows, about 1,300 s together.
    The runs whose count the locked rows fix took 8,911 s in the last run, 324 probes on their own: the msb sweep
    at three corners in each of two configurations (2,025 s and 1,379 s), three agree sweeps (1,980 s), 80 offset
    runs (2,435 s) and 40 model draws (1,092 s). Per-bench seconds are under "Simulation cost" below.
    Attempts:
    1. The supply bench (note 52): about 1,170 s less.
    2. The two planted faults that simulate, each aimed at a twin of its row at typical alone: function_tt in the
       LSB switches' configuration, model_inl_nominal_tt in the whole circuit's. Each fault moves its figure alike
       at every corner. About 400 s less.
    3. The offset bench with the warm code's slot ended 0.5 us after its update edge: 11.6 us in all, against 14.1.
       It took 22.3 s of user time against 23.9 s, one run alone. Hold time points are few, so this saved 7 % a
       run at the cost of a shorter wait after wake, and it was dropped.
    The sign-off is also split six and two, so that both groups end at about the same time (28.6 and 32.4 min); that
    saves wall time, not CPU.
    With the locked counts alone over 320 probes at eight at once on this netlist, the budget is out of reach
    without a change in what a simulated microsecond costs in the long benches against the probe. It stays in
    signoff/pending at 431 probes, the closing run's. The next step, not taken: drive the sequencer's clock as a digital source
    straight into d_cosim. The analog solver would then step only where the circuit moves; about half of each msb
    and function slot is hold, where the analog clock alone sets the time step. It would be measured on the probe
    and the msb bench first, with the halved-tolerance check (R11) and the time grid of note 51 run again.

Observed in the same runs, not traced: the largest MSB-boundary DNL at slow_cold is 0.088 LSB (boundary 32), against
0.062 LSB in the closing run on 51e397a. The array's own configuration, whose other blocks are on their schematics,
moved alike (0.089 against 0.056 LSB), so the rise comes from the schematic changes since then (XCLU, XAZ1 3 um
wide, the power-down clamps, the buffer's capacitors) and not from the drawn leaves. Which of these changes caused
it was not traced; the limit is 0.5 LSB.

### Error model

25. **The model bench read values that were not printed.** Its first reader of ngspice's `name = value` lines
    allowed any white space after the equals sign, newlines among it, so a name printed with no value took the number
    on the next line; and the array deck's first form of `alter` for each plate's AC drive did not work in
    ngspice 45. Fix: the reader matches within one line, a line that does not
    parse leaves its name missing and the bench fails; the deck sets `@vNAME[acmag]`. A short test then found that
    a wrdata file with a short row crashed the table reader instead of failing it with a message: fixed the same
    way. The tests in tests/test_model.py hold each case.

## Simulation cost

The budget is counted in probes: a run's user time over the user time of `make probe` (10 us of the whole circuit
at tt, with the sign-off tool's netlisting), the least of three on the same machine. Note 53 gives the count and its
causes. The table is the sign-off run after note 52 (`make signoff` after commit 6e29e92, with the cuts of note 53,
25 December 2026): 12,331 s of user time, 32 min 22 s of wall time, six whole-circuit and two block simulations at
once. Each figure is one run's wall time, from its folder's file times (run.sp, or the command's log, opened, to the
log closed). A run is one thread, so at eight at once its wall time is close to its CPU time.

| bench | simulated | runs | seconds a run |
|---|---|---|---|
| msb | 324.1 us | 3 corners in signoff/gemsa.toml; 3 in signoff/gemsa_array.toml (the other blocks on their schematics) | 617 to 713; 440 to 486 |
| agree (the msb sweep on a mismatch draw, and the model's block runs) | 324.1 us | 3 draws at slow_cold | 649 to 682 |
| offset | 14.1 us | 2 corners x 40 draws | 30 mean (25 to 39) |
| model (block runs and 1024 codes) | - | 40 draws at slow_cold, 3 with no draw, and the planted string fault at tt | 25 mean (14 to 124) |
| function | 69.1 us | 3 in signoff/gemsa.toml, 3 in signoff/gemsa_lsbsw.toml; each planted fault on it once, at tt | 136 to 160; 95 to 103 |
| droop | 221.1 us | fast_hot | 340 |
| loop (.op, .ac; one loop at a time) | - | 3; 6 in signoff/gemsa_buf.toml (3 corners, and 3 at AVDD = DVDD = 1.08 V) | 79 to 128; 70 to 102 |
| supply | 25.1 us | tt, fast_hot | 85 and 46 |
| wake | 17.1 us | 3; 3 in signoff/gemsa_bias.toml and 3 in signoff/gemsa_pdls.toml | 36 to 81; 23 to 41 |
| settle | 25.1 us | 3; 3 in signoff/gemsa_tapsel.toml | 41 to 57; 35 to 47 |
| noise (.noise; one loop at a time) | - | 3 | 47 to 57 |
| flow (the sequencer through OpenROAD) | - | 1 | about 60 |
| taps (the string alone, DC) | - | 3, and 3 more with the planted joint fault | under 1 |

The supply bench's Newton iterations at tt, review finding G3's record (note 52): 116,818 in 283 s before the clamps,
with three blocks drawn (closing run on 51e397a); 202,070 in 1,233 s with the clamps and all six blocks drawn
(sign-off run on d0b81aa); 11,306 in 68 s after the bench started from the power-down operating point (the run
above; 58.8 s alone).

Review finding D2 asked for at most 10 minutes for one msb sweep alone. With all six blocks extracted the sweep took
617 to 713 s at eight at once in the run above, over 10 minutes. One sweep alone was not timed. Eight at once adds
about 26 % (note 53), so alone it would take about 490 to 565 s; that is an estimate, not a run.

## Recorded runs outside CI

Made with the buffer before note 30 (Cc 13.5 pF), the folded string and its capacitance-only extraction, and the
present benches (triangle clock, xtrtol 7, chgtol 1e-12), with every other block on the schematic, on 24 December
2026; they were not rerun with the serpentine string, its wire resistance, the buffer of note 30 or the drawn
blocks, except where an entry says so (the crossings are rerun on all six drawn blocks). Each names its make target; the runs' folders are under build/records/.

- **The buffer on its schematic, beside the drawn one (`make buffer-schematic`, commit 51e397a, 25 December 2026).**
  The loop, noise, supply, settle and wake benches at tt, slow_cold and fast_hot with the whole circuit as in the
  sign-off but the buffer on its schematic (the array extracted with wire resistance, the bias extracted). Worst
  corner: noise 59.46 uV and phase margin 64.24 deg at fast_hot, settling 1.453 us and wake-up 6.42 us at slow_cold,
  AVDD current 44.26 uA at tt; GBW 1.28 to 1.61 MHz, A(0.10 V) 74.7 to 82.2 dB. The closing CI run on the same
  commit, the buffer extracted with capacitance: 58.81 uV, 63.91 deg, 1.461 us, 6.45 us, 44.26 uA. The drawn
  buffer's noise is lower by 0.65 uV; that was not traced further.

- **R11, tolerances (`make halved`: msb bench, tt, nominal draw).** As configured (reltol 1e-4, abstol 1e-13, vntol
  1e-7, chgtol 1e-12, trtol 7): dnl_max_lsb 0.02784, step_min_lsb 0.97216 (407 s). With reltol, abstol, vntol and
  chgtol halved and trtol 3 (ngspice reads xtrtol as a whole number): 0.02895 and 0.97105 (1534 s, 57,089 time
  points). The largest change of any of the 31 boundary steps is 0.0073 LSB and of any of the 64 levels 2.3 uV,
  within the 0.02 LSB asked.
- **Crossings (`make crossings`: loop, supply, wake and settle benches), rerun with all six blocks drawn (after
  commit 6e29e92, 25 December 2026; the whole circuit extracted as in signoff/gemsa.toml).** The auto-zero loop at
  M = 0 has the lowest phase margin at every crossing. Two crossings failed to run the wake and supply benches; see
  below the table.

| crossing | pm_deg (M = 0); hold loop | GBW MHz | op_check_mv | t_wake_us; first_error_lsb | t_settle_us (up; recovery) | iavdd_ua | ipd_na (asleep; 5 us after entry) |
|---|---|---|---|---|---|---|---|
| slow_cold: ss, -40 C, 1.08 V | 80.6; 100.5 | 1.79 | 0.456 | 6.388; 0.055 | 1.448; 0.822 | 42.4 | 0.118 (0.037; 0.118) |
| ff_hot_low: ff, 85 C, 1.08 V | 68.1; 83.4 | 1.23 | 0.027 | did not run | 1.353; 0.598 | did not run | did not run |
| ss_rc_bcs: ss, -40 C, 1.08 V, res and cap bcs | 72.4; 92.2 | 1.87 | 0.403 | 6.143; 0.057 | 1.193; 0.598 | 42.5 | 0.117 (0.037; 0.117) |
| ff_rc_wcs: ff, 85 C, 1.32 V, res and cap wcs | 80.8; 95.0 | 1.11 | 0.390 | 6.403; 0.256 | 1.563; 0.885 | 45.5 | 24.5 (24.4; 24.5) |
| ss_a132_d108: ss, -40 C, AVDD 1.32, DVDD 1.08 | 80.7; 100.2 | 1.98 | 0.078 | 6.178; 0.072 | 1.228; 0.818 | stopped | stopped |
| ss_a108_d132: ss, -40 C, AVDD 1.08, DVDD 1.32 | 85.7; 100.5 | 1.92 | 0.456 | 6.378; 0.051 | 1.423; 0.858 | 42.4 | 0.117 (0.037; 0.117) |
| ff_a132_d108: ff, 85 C, AVDD 1.32, DVDD 1.08 | 69.3; 84.7 | 1.26 | 0.356 | did not run | 1.318; 0.598 | did not run | did not run |
| ff_a108_d132: ff, 85 C, AVDD 1.08, DVDD 1.32 | 70.5; 83.4 | 1.26 | 0.027 | 6.278; 0.110 | 1.338; 0.613 | 44.7 | 21.3 (21.1; 21.3) |

  Limits: phase margin at least 55 deg, wake at most 10 us, settling at most 2 us, power-down current at most
  100 nA, first conversion at most 0.5 LSB (the active current's 50 uA row stands at tt only). Every figure that ran
  meets its limit. Against the project's goals, which CI judges at the three corners only, three figures miss at a
  crossing: the first conversion after wake at ff_rc_wcs (0.256 LSB, goal 0.1) and ff_a108_d132 (0.110 LSB), and
  settling at ff_rc_wcs (1.563 us, goal 1.5). The phase-margin goal of 63.3 deg holds at every crossing (68.1 deg at
  worst).
  The wake and supply benches stopped at ff_hot_low and ff_a132_d108, the two crossings with DVDD at 1.08 V and
  fast, hot devices: "Timestep too small" at 1.56 ns, just after the power-down operating point. That operating point
  is solved with the sequencer's d_cosim outputs low, every switch open, and not in its reset state, where AZ and
  every SO are closed; the outputs take that state in the first nanosecond of the transient (the wake bench's
  operating-point listing shows AZ, SOT, SO0 to SO4, SA4, SB4 and SEL0 at 0 V, at every corner). With ngspice's rshunt of 1e12 ohm on every node, a
  copy of the ff_hot_low wake deck ran: t_wake_us 6.278, first_error_lsb 0.086 (a scratch run; rshunt is not a
  sign-off setting, since its 1 pA per volt on TOP would read as droop and on AVDD's nodes as power-down current).
  So some node is without a DC path at that instant at these two crossings; it was not found. The supply bench at
  ss_a132_d108 (-40 C) had not ended after 9 min 54 s of CPU time, against 84 to 240 s at the other cold crossings,
  and was stopped by hand; its power-down at -40 C was not examined further. These stand in signoff/pending. The
  run took 3,039 s of user time and 13 min 48 s at eight at once.
- **R3, a 20 ns PD pulse between two clock edges (`make pdpulse`: whole circuit, tt, code 682).** OUT before the pulse
  266.51 mV, after the sequencer's wake and update 266.52 mV (0.026 LSB apart); within 0.5 LSB of the level after
  5.78 us from the end of the pulse.
- **Mismatch (`make mismatch`: msb bench, slow_cold, three fixed draws).** Largest MSB-boundary DNL and smallest
  step of each draw: 0.0436 LSB (boundary 32) and 0.956 LSB (boundary 32); 0.0143 (32) and 0.986 (32); 0.0102
  (736) and 0.995 (800). Limits 0.5 LSB and 0 LSB.
- **Error model at every corner (`make model-corners`: model bench, 40 draws at each of the three corners and the
  eight crossings, 400 runs, 47.5 CPU-minutes).** Every draw at every corner passes (|DNL| <= 0.5 LSB and |INL| <=
  1 LSB, and also the stretch |INL| <= 0.5 LSB): 40 of 40 everywhere, no miss. The largest |INL| of any draw is
  0.370 LSB (ff_rc_wcs) and the largest |DNL| 0.035 LSB (ss_rc_bcs); per corner the worst INL is 0.360 to 0.370 LSB,
  nearly the same at every corner, as the string's draw of each seed sets it. The noise estimate,
  taken on the first draw of each corner, is 53.1 uV (slow_cold) to 66.4 uV (fast_hot); the residue of opening the
  AZ switch is 96 to 247 uV, the same at every code.

| corner | worst INL, LSB | worst DNL, LSB | residue, uV | A at OUT = 0.10 V | noise, uV |
|---|---|---|---|---|---|
| tt | 0.362 | 0.033 | 158 to 167 | 20,200 to 30,500 | 59.6 |
| slow_cold | 0.362 | 0.031 | 96 to 108 | 18,900 to 45,500 | 53.1 |
| fast_hot | 0.367 | 0.035 | 235 to 244 | 10,600 to 12,800 | 66.4 |
| ff_hot_low | 0.368 | 0.035 | 158 to 166 | 8,690 to 11,600 | 65.7 |
| ss_rc_bcs | 0.361 | 0.035 | 121 to 132 | 20,100 to 45,000 | 55.2 |
| ff_rc_wcs | 0.370 | 0.031 | 197 to 206 | 8,730 to 11,100 | 62.2 |
| ss_a132_d108 | 0.360 | 0.031 | 101 to 108 | 44,900 to 77,300 | 53.8 |
| ss_a108_d132 | 0.362 | 0.031 | 144 to 155 | 18,900 to 45,600 | 54.2 |
| ff_a132_d108 | 0.367 | 0.035 | 157 to 165 | 10,600 to 12,800 | 66.2 |
| ff_a108_d132 | 0.368 | 0.035 | 237 to 247 | 8,690 to 11,600 | 66.0 |
- **The droop bench's floor (scratch runs: `signoff sim signoff/gemsa.toml droop` on copies of the project with only
  the options line of signoff/gemsa.toml changed).** As configured, with ngspice's default sparse solver: 0.0161
  LSB/ms at fast_hot (OUT falls 0.79 uV in 200 us, a steady 0.028 pA off TOP) and 0.0060 at slow_cold. With the KLU
  solver (`klu` added) and nothing else changed: 0.00002 LSB/ms at fast_hot (OUT within 0.01 uV over the 200 us) and
  0.0027 at slow_cold. With abstol 1e-15, or gmin 1e-15, each solver prints its own figure again to three digits.
  OUT's level at the start of the hold is the same under both solvers to 0.1 uV, so the 0.028 pA is not a
  different operating point of the switches: it belongs to the simulation, not to a device, and the bench cannot
  tell a leak below about 0.03 pA (0.02 LSB/ms) from none. The row's limit, 0.5 LSB/ms (0.88 pA), stands 30 times
  above that floor, and the planted clamp fault reads 0.869 LSB/ms. The datasheet gives the droop figures as an
  upper bound. At that time CI kept the default solver and the loop bench alone used KLU (note 20): a whole sign-off
  run of the KLU copy moved no rounded figure but msb_dnl at slow_cold (0.0192 to 0.0197 LSB) and wake at slow_cold
  (6.098 to 6.088 us). With the array's wire resistance every bench now solves with KLU (note 28), and the .noise
  decks set the default solver back, since ngspice 45 runs .noise only with Sparse 1.3.
- **Shorter code slots rejected** (earlier run, before the present buffer). With 4 us slots (to cut the msb bench
  from 324 to 261 us) READY, which rises 2 us after the update edge, was still low in the measurement window
  (function bench, tt). The slots stay at 5 us, and each window now opens at least 0.2 us after READY rises.
