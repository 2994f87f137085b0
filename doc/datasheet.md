# GEMSA datasheet

GEMSA is a 10-bit reference DAC hard macro in IHP SG13G2 for a bridge-sensor readout that sleeps between
measurements. It sets a programmable offset of 0.10 V to 0.35 V (VREFL to VREFH), which the readout subtracts ahead
of its gain stage. In power-down AVDD draws leakage only. The resistor string stays across VREFH and VREFL, so the
references keep carrying its current, 7.1 to 8.5 uA over the corners as computed from the string's resistance in
the design notes, unless they are switched off.

## Design

The five MSBs pick one resistor of a 32-unit rppd string; the five LSBs divide the voltage across that resistor with
a binary cap_cmim array, which works flip-around on an auto-zeroed buffer. An on-macro sequencer runs every switch.

| block | what it is |
|---|---|
| gemsa_array | 32 rppd string units of 6 x 23 um (1006 ohm each at tt, 7.7 uA through the string) and 32 cap_cmim units of 250 fF (termination and C0 to C4 = 1, 1, 2, 4, 8, 16 units, 8 pF on the top plate TOP), drawn as one common-centroid array |
| gemsa_tapsel | 64 NMOS switches, 2/0.13 um: SEL[M] puts tap M + 1 on Bus A and tap M on Bus B |
| gemsa_lsbsw | each plate's switches to Bus A, Bus B and OUT, and the auto-zero T-switch from TOP to OUT (thick-oxide 3/0.45 um on TOP) with its middle node clamped to VCM when open |
| gemsa_buf | two-stage Miller buffer: thick-oxide PMOS pair in its own well, folded cascode, thick-oxide NMOS output stage, Cc 16.8 pF with nulling resistor, 15 pF on OUT |
| gemsa_bias | mirrors of the 1 uA IBIAS into VBN and VBP; opens IBIAS in power-down |
| gemsa_pdls | PD from DVDD to AVDD levels with no static current |
| gemsa_seq | the sequencer (synthesisable SystemVerilog on DVDD) |

The buffer's non-inverting input, VCM, is the VREFL pin itself. Each conversion has three phases. In discharge the
auto-zero switch ties TOP to OUT and every plate sits on OUT, so the array holds no charge. In auto-zero each plate
moves to Bus A (its bit is 1) or Bus B, and TOP stores VCM plus the buffer's offset. At the update the auto-zero
switch opens first, then the buses, and every plate closes onto OUT. The closing of the OUT switches is the update
edge. The charge left on TOP sets OUT, free of the buffer's offset and of TOP's parasitic capacitance.

## Layout

All six analog blocks are drawn, each by one short gdstk script in layout/ around the kit's device cells, and each
passes the kit's DRC, LVS against its schematic in circuit/, and the project's LU.b and wide-metal checks in its own
sign-off configuration. The macro's top level, which places them and draws the straps between them, is not drawn
yet; the whole circuit simulates the six extracted blocks joined by estimated wire loads (circuit/gemsa_dac.sp).

| block | size | area | extraction | pins |
|---|---|---|---|---|
| gemsa_array | 280.4 x 218.4 um | 61,239 um2 | wire resistance and capacitance | taps on the west edge (Metal3), TOP on TopMetal1 |
| gemsa_tapsel | 14.4 x 149.2 um | 2,149 um2 | capacitance | T0..T32 east (Metal3, 4.6 um pitch), SEL0..SEL31 west, BUSA and BUSB south |
| gemsa_lsbsw | 35.0 x 153.8 um | 5,383 um2 | capacitance | controls west, plates BT, B0..B4 east, BUSA and BUSB south, TOP, OUT and VCM north |
| gemsa_buf | 241.5 x 109.2 um | 26,372 um2 | wire resistance and capacitance in its own configuration, capacitance in the whole circuit | INP, INN, PD, VBN, PDB south, AVDD and VBP west, OUT east |
| gemsa_bias | 32.5 x 22.8 um | 741 um2 | capacitance | VBP, VBN, PDB east, IBIAS and PD west |
| gemsa_pdls | 11.7 x 13.3 um | 156 um2 | capacitance | PD, DVDD, AVDD north, PDA, PDBA, VSS south |

The areas add up to 96,039 um2. Sizes are the sign-off's area figures from each block's configuration.

![Unit array layout](gemsa_array.png)

The unit array (doc/gemsa_array.png, drawn from the GDS by tools/plot_layout.py, as are the pictures below): the
8 x 8 capacitor grid with its dummy ring above, the string below as a serpentine of two rows whose series joints are
short straps between neighbouring heads. The string's wiring moves no tap by more than 0.014 LSB (taps bench, every
corner).

![Buffer layout](gemsa_buf.png)

The buffer: the rppd bank on the left, five transistor rows beside it under the output capacitor's two halves, the
filter capacitors above and Cc's two halves on the right. The input pair is common-centroid in its own n-well on
TAIL, with dummies at both ends. The power-down clamps stand in a row east of the power-down switches. A 7 um Metal3
plate carries AVDD over the rows, since each mV of AVDD drop takes 2 % of the current of every unit that copies the
bias's VBP.

![Bias layout](gemsa_bias.png) ![Level shifter layout](gemsa_pdls.png)

The bias (left): the diodes and their copies in a row of alike units between dummies, the cascodes in a row above,
the switches and the VBP unit in an n-well at the top. The level shifter (right): the NMOS row below and the PMOS row
above a channel of four Metal3 tracks, the cross-coupled pair side by side, the output inverters under thick oxide,
the DVDD and AVDD wells apart.

![Tap selector layout](gemsa_tapsel.png) ![LSB switches layout](gemsa_lsbsw.png)

The tap selector (left): 32 slices on a 4.6 um pitch, each SEL's input inverter and gate driver beside its two
switches, all 64 switches alike and in one orientation, BUSA and BUSB of equal length past every switch. The LSB
switches (right): one row a control line, the input inverter, driver and switch from west to east, in the order of
the array's plate exits; the auto-zero logic and T-switch in the top row, with TOP leaving at the north-east
corner, away from every control line. TOP couples 0 fF to any control line in the extraction (the budget is 0.02 fF
to one and 0.1 fF to all); the 0.11 fF to XAZ1's own gate switches once, alike at every code, and so is part of the
offset.

VBP is a voltage shared by the bias and the buffer, whose VBP units copy the bias's XMP in weak inversion: each mV
of AVDD difference between the two blocks moves the buffer's currents by about 2 %, so the top level must feed AVDD
to both on a wide strap.

## Transfer function

    V(D) = Vt[M] + (Vt[M+1] - Vt[M]) * L / 32,     M = D[9:5], L = D[4:0],
    Vt[k] = VREFL + k (VREFH - VREFL) / 32          (tap pitch 7.8125 mV, LSB 244.14 uV at 0.10 / 0.35 V)

OUT runs from VREFL at code 0 to VREFH less one LSB at code 1023. An MSB-boundary step is the tap step times
Cterm / Ctot, so the MSB boundaries are monotonic by construction. INL and DNL are fitted through codes 0 and 1023.

The error model (model/gemsa_model.py) takes the tap voltages, each plate's capacitance, the buffer's input error
e(OUT) and the residue r that opening the auto-zero switch leaves, all from block runs at the corner and mismatch
draw:

    V0(D) = ( Cterm Vt[M] + sum_i Ci (L_i Vt[M+1] + (1 - L_i) Vt[M]) ) / Ctot
    V(D)  = V0(D) + r + (Ctop / Ctot) (e(VCM) - e(V(D)))

## Pins (gemsa_top)

| pin | type | direction | description |
|---|---|---|---|
| AVDD | supply | in | analog supply, 1.08 to 1.32 V |
| DVDD | supply | in | digital supply (sequencer, switch drivers), 1.08 to 1.32 V, independent of AVDD |
| VSS | ground | in | common ground |
| VREFH | analog | in | upper reference, 0.35 V, from a low-impedance source; carries the string's 7.1 to 8.5 uA, in power-down too |
| VREFL | analog | in | lower reference, 0.10 V; also the buffer's VCM; sinks the string's current, in power-down too |
| IBIAS | analog | in | 1 uA bias current into the pin, from a source on AVDD; opened in power-down |
| OUT | analog | out | DAC output, 0.10 to 0.35 V, into up to 2 pF; pulled to VSS in power-down |
| CLK | digital | in | sequencer clock, 10 MHz |
| RST_N | digital | in | reset, active low, asynchronous assert |
| PD | digital | in | power-down, active high: acts on the analog at once (no clock) and resets the sequencer |
| REFRESH | digital | in | a rising edge reruns the conversion at the unchanged code (synchronised) |
| CODE0..CODE9 | digital | in | the code, asynchronous (two-flop synchroniser, accepted when two samples agree) |
| READY | digital | out | high while the output holds the current code and the hold limit has not run out |

## Timing (10 MHz clock)

| event | time |
|---|---|
| code change to update edge | up to 1 cycle to the first sampling edge, then 25 cycles: 2.5 to 2.6 us |
| PD release to update edge | up to 1 cycle to the first edge, then 49 cycles: 4.9 to 5.0 us |
| update edge to READY | 20 cycles: 2.0 us |
| maximum hold time with READY high | HOLD_CYCLES = 8192 cycles: 819.2 us |

During discharge and auto-zero the output sits near VREFL, so a step of up to 0.25 V follows every update edge. A
falling code therefore falls at the discharge, and after its update edge the output only recovers from the
switching. The settling row's full-scale step is the rise from VREFL to code 1023.

![One update at tt](update_tt.png)

One update from code 0 to 1023 at tt (update bench, one run at tt on the circuits of commit 6e29e92, all six blocks extracted, drawn by tools/plot_update.py as
`make plot` does): OUT and TOP above, the phase controls below. On release from power-down the output first
overshoots while the buffer starts, to 573 mV 1.38 us after the release (same run), above VREFH, and is within 1 mV
of VREFL 3.49 us after the release, before the first update edge. A readout that samples the reference in the first
4 us after power-down is released sees that overshoot; READY stays low through it.

The held output is charge frozen on TOP, which leaks. READY falls when the hold has lasted HOLD_CYCLES cycles
without a new update; the output stays held. A rising edge on REFRESH, or a new code, reruns the conversion. With
the clock stopped the hold timer stops too and READY stays high, so keep CLK running or refresh before each
measurement.

## Results

Each row of the specification with its limit and worst figure. Source: "extracted" is the whole circuit with all six
blocks simulated from their layouts, the unit array extracted with wire resistance and capacitance and the other five
with capacitance, joined by estimated loads for the wires between them; "(block)" is a block's own configuration,
which extracts that block and simulates the rest on its schematics; "model" is the error model on block runs of the
whole circuit's netlist; "layout" is the drawn blocks. Every figure comes from the closing CI run (.ci/run on a clean clone of commit cd23e6e, 25 December 2026), where the whole circuit's
configuration and each block's ended SIGNOFF PASS.

| row | limit | worst figure | corner | source | run |
|---|---|---|---|---|---|
| function_tt: end-point INL over the written codes | <= 1 LSB | 0.046 LSB | tt | extracted | function bench |
| function_corners | <= 1 LSB | 0.107 LSB | slow_cold | extracted | function bench |
| function, the LSB switches' configuration | <= 1 LSB | 0.107 LSB | slow_cold | (block) | function bench |
| msb_dnl: largest MSB-boundary DNL | <= 0.5 LSB | 0.088 LSB | slow_cold | extracted | msb bench |
| msb_monotonic: smallest MSB-boundary step | >= 0 LSB | 0.912 LSB | slow_cold | extracted | msb bench |
| msb_dnl_extracted, the array's configuration | <= 0.5 LSB | 0.089 LSB | slow_cold | (block) | msb bench |
| string_taps: the string's wiring (project's own) | <= 0.1 LSB | 0.014 LSB (tap 31) | fast_hot | (block) | taps bench |
| settle: full-scale rise to 0.5 LSB into 2 pF | <= 2 us | 1.448 us | slow_cold | extracted | settle bench |
| settle, the tap selector's configuration | <= 2 us | 1.378 us | tt | (block) | settle bench |
| offset after auto-zero, mean and 3 sigma, 40 seeds | +/-0.5 mV | 0.218 mV | tt | extracted | offset bench |
| wake: PD release to within 0.5 LSB of the warm conversion | <= 10 us | 6.39 us | slow_cold | extracted | wake bench |
| wake, the bias's and the level shifter's configurations | <= 10 us | 6.34 us, each | slow_cold | (block) | wake bench |
| first_conversion: first code after wake against the same code warm (project's own) | <= 0.5 LSB | 0.092 LSB | tt | extracted | wake bench |
| phase_margin, both loops | >= 55 deg | 71.7 deg (auto-zero loop, M = 0) | fast_hot | extracted | loop bench |
| phase_margin, the buffer's configuration (project's own) | >= 55 deg | 71.7 deg (auto-zero loop, M = 0) | fast_hot | (block), with wire resistance | loop bench |
| phase_margin_low_supply: AVDD = DVDD = 1.08 V, the buffer's configuration (project's own) | >= 55 deg | 68.2 deg | fast_hot | (block), with wire resistance | loop bench |
| loop_operating_point: the loop bench's OUT against the transient's (project's own) | +/-1 mV | 0.456 mV | slow_cold | extracted | loop bench |
| supply_active, AVDD | <= 50 uA | 44.3 uA | tt | extracted | supply bench |
| supply_powerdown, AVDD: the larger of the current asleep and 5 us after entry | <= 100 nA | 24.5 nA | fast_hot | extracted | supply bench |
| noise at 85 C with kT/C (.noise estimate) | <= 70 uV rms | 59.2 uV | fast_hot | extracted | noise bench |
| model_yield: draws with DNL and INL in limits | >= 0.95 of 40 | 40 of 40 | slow_cold | model | model bench |
| model_yield_inl_half (stretch: INL within 0.5 LSB) | >= 0.95 of 40 | 40 of 40 | slow_cold | model | model bench |
| model_inl_nominal: no mismatch draw (project's own) | <= 1 LSB | 0.028 LSB | fast_hot | model | model bench |
| model_agreement: MSB-boundary DNL, model less transistors | <= 0.15 LSB | 0.062 LSB | slow_cold | model and extracted | agree bench, 3 draws |
| droop at code 512 (project's own) | <= 0.5 LSB/ms | 0.0045 LSB/ms, an upper bound: the simulation's floor is about 0.02 LSB/ms (design notes, droop bench's floor) | fast_hot | extracted | droop bench |
| droop over the hold limit (project's own) | <= 0.5 LSB | 0.0037 LSB, an upper bound (as above) | fast_hot | extracted | droop bench |
| TOP's coupling to one control line, and to all (project's own) | <= 0.02 fF; <= 0.1 fF | 0 fF; 0 fF | | the LSB switches extracted | coupling bench |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | RTL | RTL | logic bench |
| flow_violations, after routing | 0 | 0 | slow and fast | routed sequencer | flow bench |
| flow_setup, 5 % derate | >= 0 ns | 8.669 ns | slow | routed sequencer | flow bench |
| flow_hold, 5 % derate | >= 0 ns | 0.123 ns | fast | routed sequencer | flow bench |
| DRC, LVS, extraction, LU.b ties and wide-metal space of all six blocks | 0; match | 0; match, each | | layout | each block's configuration |

Figures the rows do not judge, same runs: the function bench's offset at code 0 is 0.52 to 0.79 mV and its gain
error -0.28 to -0.35 %, with 50 ohm in series with each reference. The string's current through those two sources
accounts for much of both: at typical, 7.74 uA x 50 ohm raises VREFL and lowers VREFH by 0.39 mV each, which is
0.39 mV of offset and -0.31 % of gain by arithmetic, so the figures scale with the source impedance. The buffer's
open-loop gain at OUT = 0.10 V is 74.7 to 82.2 dB. Active AVDD current is 45.7 uA at fast_hot. AVDD's power-down
current at tt is 0.57 nA asleep and 0.82 nA 5 us after entry; DVDD's power-down current is not measured.

![Model INL and DNL at slow_cold](model_slow_cold.png)

INL and DNL over all 1024 codes from the error model at slow_cold, 40 mismatch draws: the median at each code and
the draw with the largest error (model bench of the sign-off run before the closing CI run, which gave the same figures; all six blocks extracted, drawn by
tools/plot_model.py as `make plot` does).
The INL is the string's random walk; the DNL's regular dips are the binary array's weight errors.

![MSB-boundary DNL against the model](boundaries_slow_cold.png)

The 31 MSB-boundary DNLs of the whole circuit against the model's, three draws at slow_cold (agree bench of the
sign-off run before the closing CI run, which gave the same figures; all six blocks extracted, drawn by tools/plot_boundaries.py as `make plot` does). The
largest difference sits at boundary 32, where the whole circuit steps about 0.06 LSB short and the model does not. Below that boundary (M = 0) Bus B is the VREFL pin itself; the
cause of the difference was not traced further.

![Buffer loops at slow_cold](loop_slow_cold.png)

Loop gain and phase of the auto-zero loop at M = 0, the lowest margin of any loop at this corner (80.6 deg; the
lowest of all, 71.7 deg, is the same loop at fast_hot), and of the hold loop at OUT = 0.10 V (loop bench at
slow_cold of the sign-off run before the closing CI run, which gave the same figures; all six blocks extracted, drawn by tools/plot_loop.py as `make plot`
does).

The error model at every corner and the crossings of the supply, process and temperature ranges, 40 draws each, is a
record outside CI (`make model-corners`), made with earlier circuits and not rerun on the drawn blocks. Every draw passed at every corner, the largest INL being 0.370 LSB; the
design notes give the table.

## Not covered

The macro's top level is not drawn: the whole circuit joins the six extracted blocks with estimated loads for the
wires between them, and there is no LEF yet.
The noise row is an estimate from .noise, since ngspice has no periodic noise analysis.
At two crossings of the specification's ranges, fast devices at 85 C with DVDD at 1.08 V, the wake and supply
benches stop in their first nanoseconds and give no figure; at the crossings that ran, every figure meets its limit,
and the first conversion after wake reads up to 0.256 LSB (fast devices at 85 C with wcs resistors and capacitors),
against 0.092 LSB at the three corners (design notes, recorded runs outside CI).
