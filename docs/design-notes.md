# GEMSA design notes

Each design failure met while building the circuit, with its cause and its fix. Figures name the run (deck and
corner) that made them; all come from the schematic unless said otherwise. Scratch decks are block-level checks run
once by hand and not kept in the project; the project's own benches are in benches/.

## String, tap selector and array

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

## Switches, level shifter and sequencer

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

## Buffer and bias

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

## Whole circuit and benches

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

## Recorded runs outside CI (schematic)

The R11, R7 and R3 runs below were made with the buffer as it was before note 16 (Cc 8 pF, no capacitor on OUT);
they have not been repeated with the present buffer.

- **R11, tolerances (msb bench, tt, nominal draw, 5 us slots).** As configured (reltol 1e-4, abstol 1e-13,
  vntol 1e-7): dnl_max_lsb 0.00190, step_min_lsb 0.99810 (1286 s). Every tolerance halved: 0.00208 and 0.99902
  (1519 s). The largest change of any of the 31 steps is 0.0026 LSB and of any of the 64 levels 0.89 uV, within the
  0.02 LSB asked. With no mismatch every step is within 0.003 LSB of 1 LSB, so this shows the numerical accuracy
  only.
- **R7, mixed supplies (supply and wake benches, fast_hot).** (AVDD, DVDD) = (1.32, 1.08): iavdd_ua 45.1,
  ipd_na 5.92, t_wake_us 5.38. (1.08, 1.32): iavdd_ua 44.8, ipd_na 4.48, t_wake_us 5.37. All within their limits.
- **R3, a 20 ns PD pulse between two clock edges (whole circuit, tt, code 682).** The AZ control closes 2.5 ns after
  PD rises and OUT is below 10 mV after 6.3 ns; the update edge follows 4.963 us after PD falls (48 cycles after the
  synchroniser's release) and OUT is within 0.5 LSB of its final value after 5.22 us. OUT before and after: both
  266.5524 mV. Seen in the same run: after the release OUT dips to -58 mV for about 0.4 us, and during the first
  wake-up it overshoots to 521 mV at tt (392 to 405 mV at fast_hot) before it settles to VCM (the datasheet gives the present buffer's figure from the update bench).
- **Shorter code slots rejected.** With 4 us slots (to cut the msb bench from 324 to 261 us) READY, which rises 2 us
  after the update edge, was still low in the measurement window (function bench, tt): a window before READY would
  also leave the output less time to settle than the R11 run had. The slots stay at 5 us.
