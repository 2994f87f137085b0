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
between units is therefore drawn alike. A tap is read at the middle of its joint by a Metal2 stub in the 2 um gap
between the two units, which meets the tap's own Metal3 track over its row. The track carries no string current, and
every track runs over all sixteen units of its row, so each unit sees the same metal above it. The reference straps
are 2.5 um of Metal2 and Metal3 from unit 0's lower head and unit 31's upper head straight to the west edge. On the
west edge the string's ports run from the bottom T17 to T31, VREFH, VREFL and T1 to T16.

A linear gradient of 0.01 % per um along the rows bows the taps by at most 0.81 LSB, against 3.24 LSB for one
straight row of 32 units. Across the rows, 29.3 um apart, the same gradient gives 0.75 LSB. Both figures are
computed from the placement, not simulated. The capacitors sit in an 8 x 8 grid whose outer ring and the four
corners of the inner 6 x 6 core are dummies.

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
20. **The loop bench took about 4.4 CPU-minutes a corner** once it carried five copies of the whole DAC with the real
    string, tap selector and extracted array (loop bench at tt, slow_cold and fast_hot: 796 s of user time). Its
    matrix is large and sparse. Fix: the deck solves with KLU, 168 s instead of 267 s at tt with every figure equal to
    eight digits. (The noise bench keeps the default solver: KLU breaks .noise in this ngspice.)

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
    MSB-boundary DNL at boundary 32 (0.028 LSB), where Bus B is the VREFL pin itself.

### Error model

25. **The model bench read values that were not printed.** Its first reader of ngspice's `name = value` lines
    allowed any white space after the equals sign, newlines among it, so a name printed with no value took the number
    on the next line; and the array deck's first form of `alter` for each plate's AC drive did not work in
    ngspice 45. Fix: the reader matches within one line, a line that does not
    parse leaves its name missing and the bench fails; the deck sets `@vNAME[acmag]`. A short test then found that
    a wrdata file with a short row crashed the table reader instead of failing it with a message: fixed the same
    way. The tests in tests/test_model.py hold each case.

## Recorded runs outside CI

Made with the present circuit (buffer Cc 13.5 pF) and the present benches (triangle clock, xtrtol 7, chgtol 1e-12),
with the array extracted from its layout and every other block on the schematic, on 24 December 2026. Each names
its make target; the runs' folders are under build/records/.

- **R11, tolerances (`make halved`: msb bench, tt, nominal draw).** As configured (reltol 1e-4, abstol 1e-13, vntol
  1e-7, chgtol 1e-12, trtol 7): dnl_max_lsb 0.02784, step_min_lsb 0.97216 (407 s). With reltol, abstol, vntol and
  chgtol halved and trtol 3 (ngspice reads xtrtol as a whole number): 0.02895 and 0.97105 (1534 s, 57,089 time
  points). The largest change of any of the 31 boundary steps is 0.0073 LSB and of any of the 64 levels 2.3 uV,
  within the 0.02 LSB asked.
- **Crossings (`make crossings`: loop, supply, wake and settle benches).** Every figure meets its row; the auto-zero
  loop at M = 0 is the lowest phase margin at every crossing. (The loop runs here still carried 5 fF tap-wire
  estimates on top of the extracted array, since removed.)

| crossing | pm_deg (M = 0) | GBW MHz | t_wake_us | t_settle_us (up; recovery) | iavdd_ua | ipd_na |
|---|---|---|---|---|---|---|
| slow_cold: ss, -40 C, 1.08 V | 61.6 | 2.53 | 6.10 | 1.108; 0.773 | 45.3 | 0.061 |
| ff_hot_low: ff, 85 C, 1.08 V | 56.3 | 1.67 | 6.04 | 1.058; 0.558 | 47.7 | 7.03 |
| ss_rc_bcs: ss, -40 C, 1.08 V, res and cap bcs | 56.5 | 2.56 | 5.91 | 0.935; 0.543 | 45.4 | 0.061 |
| ff_rc_wcs: ff, 85 C, 1.08 V, res and cap wcs | 70.0 | 1.77 | 6.07 | 1.062; 0.808 | 48.5 | 8.90 |
| ss_a132_d108: ss, -40 C, AVDD 1.32, DVDD 1.08 | 59.9 | 2.80 | 5.68 | 0.694; 0.743 | 46.8 | 0.094 |
| ss_a108_d132: ss, -40 C, AVDD 1.08, DVDD 1.32 | 66.0 | 3.10 | 6.09 | 1.113; 0.787 | 45.3 | 0.061 |
| ff_a132_d108: ff, 85 C, AVDD 1.32, DVDD 1.08 | 57.1 | 1.72 | 6.00 | 1.018; 0.562 | 48.7 | 8.90 |
| ff_a108_d132: ff, 85 C, AVDD 1.08, DVDD 1.32 | 60.8 | 1.76 | 6.03 | 1.037; 0.571 | 47.7 | 7.03 |

  Limits: phase margin at least 55 deg, wake at most 10 us, settling at most 2 us, power-down current at most
  100 nA (the active current's 50 uA row stands at tt only). The last four rows are review finding R7's mixed
  supplies at both extremes: power-down current and wake-up do not move with DVDD.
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
  upper bound. CI keeps the default solver, whose figures the documents carry, and the loop bench alone uses KLU
  (note 20): a whole sign-off run of the KLU copy moved no rounded figure but msb_dnl at slow_cold (0.0192 to
  0.0197 LSB) and wake at slow_cold (6.098 to 6.088 us), ran no faster than the machine's own change from run to run
  (the msb sweeps 16 to 21 % faster, the flow, which runs no ngspice, 19 %), and lost the noise bench and the model's
  noise deck, since ngspice 45 runs .noise only with Sparse 1.3.
- **Shorter code slots rejected** (earlier run, before the present buffer). With 4 us slots (to cut the msb bench
  from 324 to 261 us) READY, which rises 2 us after the update edge, was still low in the measurement window
  (function bench, tt). The slots stay at 5 us, and each window now opens at least 0.2 us after READY rises.
