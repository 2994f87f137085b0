# GEMSA

GEMSA is a 10-bit reference DAC hard macro in IHP SG13G2 for a bridge-sensor readout that sleeps between
measurements. It sets a programmable offset of 0.10 V to 0.35 V, which the readout subtracts ahead of its gain stage.
The five MSBs come from a 32-unit rppd resistor string (voltage scaling), the five LSBs from a binary cap_cmim array
used flip-around on an auto-zeroed PMOS-input Miller buffer (charge scaling), after the technique of the lecture notes
'Extending the resolution of parallel digital-analog converters' (Allen and Holberg, CMOS Analog Circuit Design,
section 10.2). A SystemVerilog sequencer runs the discharge, auto-zero and update phases and the wake-up from
power-down; in ngspice it runs inside d_cosim through Verilator.

Status: the whole specification is built, and all six analog blocks are drawn. Each passes the kit's DRC and LVS and
has its own configuration, which signs off one row on that block at every corner. The whole circuit simulates the six
blocks extracted from their layouts, joined by estimated loads for the wires between them. It meets every row at every
corner its row names, and the project's margin goals there. At the crossings of the specification's supply and
temperature ranges (a record outside CI), every figure that ran meets its limit, but two crossings did not run the
wake and supply benches and three figures miss a goal (design notes). The error model meets its yield and agreement rows, the
sequencer routes clean with positive slack, and the seven planted faults are caught. Not done yet: the macro's top
level and its LEF. CI's cost is over its budget (below). signoff/pending, which CI prints, lists what is open. The
datasheet (doc/datasheet.md) gives the design, the layouts and the timing; the design notes (doc/design-notes.md)
give each failure met and the runs made outside CI; doc/design_review.rst maps each review finding to its test.

## Block diagram

Every analog block is drawn ([drawn]) and signed off in its own configuration; the sequencer is routed through the
kit's OpenROAD flow. The macro's top level, which would place the six blocks and draw the straps between them, is
not drawn yet.

```
            VREFH (0.35 V)                                     gemsa_top
              |                 +--------------------------------------------------------------+
           +--+--+  T32         |  gemsa_seq (rtl/gemsa_seq.sv; d_cosim + Verilator in ngspice) |
           | R31 |              |  CLK RST_N PD REFRESH CODE[9:0] -> SEL[31:0] SA SB SBT SO SOT |
           +--+--+  T31         |  [routed]                            AZ READY                |
              :                 +----------+------------------+-------------------+------------+
           +--+--+  T1             SEL[31:0] (1 kohm)   SA/SB/SBT/SO/SOT/AZ    PD |
           | R0  |                         |             (1 kohm)                 |
           +--+--+  T0          +----------v--------+     |            +---------v-------+
              |                 | gemsa_tapsel      |     |            | gemsa_pdls      |
            VREFL (0.10 V)      | 64 NMOS switches  |     |            | DVDD -> AVDD    |
              |    taps T0..T32 | Tk->BUSB, Tk+1->A |     |            | [drawn]         |
              +---------------->| [drawn]           |     |            +--+--------------+
                                +--BUSA------BUSB---+     |               | PDA/PDBA
  gemsa_array [drawn]:               |         |           v               v
  32 rppd units             +--------v---------v-----------------+   +-----------------+
  + binary cap_cmim         | gemsa_lsbsw: per cap SA/SB/SO,     |   |gemsa_bias       |<- IBIAS (1 uA)
    Cterm,C0..C4 =          | AZ T-switch TOP-OUT (clamp to VCM) |   |[drawn]          |
    1,1,2,4,8,16 x 250 fF   | [drawn]                            |   +----+------------+
    (8 pF), top plate TOP   +---+-----------------------+--------+        | VBP VBN
                                | bottom plates BT,B0..B4|                |
                                v                        |  TOP  +--------v----------+
                        [ C array, top plate TOP ]-------+------>|-  gemsa_buf        |
                                                    VCM = VREFL->|+  hv-PMOS folded   +---+--> OUT (2 pF)
                                                                 |   cascode + Miller |   |
                                                                 |   [drawn]          |   |
                                                                 +-------------------+    |
                                                        OUT -> bottom plates in hold <----+
```

## Results

Every figure comes from the closing CI run (.ci/run on a clean clone of commit cd23e6e with an empty HOME,
25 December 2026), where all seven configurations ended SIGNOFF PASS; the sign-off run of the same circuits before
it gave the same figures. Source "extracted" is the whole circuit
(signoff/gemsa.toml) with all six blocks extracted from their layouts, the unit array with wire resistance and
capacitance, the other five with capacitance. "(block)" is that block's own configuration, which extracts that block
(the buffer with wire resistance too) and simulates the rest on its schematics. Worst corner first.

| row | limit | figure | other corners, other figures | bench | source |
|---|---|---|---|---|---|
| function_tt: end-point INL over the written codes | <= 1 LSB | 0.046 LSB | tt | function | extracted |
| function_corners | <= 1 LSB | 0.107 LSB (slow_cold) | fast_hot 0.056 | function | extracted |
| function (LSB switches) | <= 1 LSB | 0.107 LSB (slow_cold) | tt 0.044, fast_hot 0.060 | function | (block) |
| msb_dnl: largest MSB-boundary DNL | <= 0.5 LSB | 0.088 LSB (slow_cold) | tt 0.037, fast_hot 0.011 | msb | extracted |
| msb_monotonic: smallest MSB-boundary step | >= 0 LSB | 0.912 LSB (slow_cold) | tt 0.963, fast_hot 0.989 | msb | extracted |
| msb_dnl_extracted (unit array) | <= 0.5 LSB | 0.089 LSB (slow_cold) | tt 0.036, fast_hot 0.009 | msb | (block) |
| string_taps: the string's wiring (project's own) | <= 0.1 LSB | 0.014 LSB (fast_hot) | tt 0.013, slow_cold 0.012 | taps | (block) |
| settle: full-scale rise to 0.5 LSB, 2 pF | <= 2 us | 1.448 us (slow_cold) | tt 1.393, fast_hot 1.303 | settle | extracted |
| settle (tap selector) | <= 2 us | 1.378 us (tt) | slow_cold 1.378, fast_hot 1.271 | settle | (block) |
| offset after auto-zero, mean +/- 3 sigma, 40 seeds, 1.08 V | +/-0.5 mV | 0.218 mV (tt) | slow_cold 0.159 | offset | extracted |
| wake: PD release to within 0.5 LSB of the warm conversion | <= 10 us | 6.39 us (slow_cold) | tt 6.33, fast_hot 6.26; bias (block) 6.34, level shifter (block) 6.34 | wake | extracted |
| first_conversion: first code after wake against the same code warm (project's own) | <= 0.5 LSB | 0.092 LSB (tt) | slow_cold 0.055, fast_hot 0.066 | wake | extracted |
| phase_margin: worst of the AZ loop at M = 0, 16, 31 and the hold loop | >= 55 deg | 71.7 deg (fast_hot, M = 0) | tt 77.1, slow_cold 80.6; hold loop 84.7 to 100.5; GBW 1.28 to 1.79 MHz | loop | extracted |
| phase_margin (buffer) | >= 55 deg | 71.7 deg (fast_hot) | tt 77.1, slow_cold 80.8 | loop | (block), with wire resistance |
| phase_margin_low_supply: AVDD = DVDD = 1.08 V (buffer) | >= 55 deg | 68.2 deg (fast_hot) | tt 74.5, slow_cold 80.8 | loop | (block), with wire resistance |
| loop_operating_point: the loop bench's OUT against the transient's (project's own) | +/-1 mV | 0.456 mV (slow_cold) | tt 0.069, fast_hot 0.356 | loop | extracted |
| supply_active, AVDD, tt | <= 50 uA | 44.3 uA | (45.7 at fast_hot, no row) | supply | extracted |
| supply_powerdown, AVDD, fast_hot | <= 100 nA | 24.5 nA | asleep 24.4, 5 us after entry 24.5 | supply | extracted |
| noise at 85 C, rms, with kT/C (.noise estimate) | <= 70 uV | 59.2 uV (fast_hot) | tt 56.3, slow_cold 54.3; frozen 39.2 to 43.3, hold loop 37.6 to 40.4 | noise | extracted |
| droop at code 512 (project's own) | <= 0.5 LSB/ms | 0.0045 LSB/ms, an upper bound at the simulation's floor | fast_hot | droop | extracted |
| droop over the hold limit, 819.2 us (project's own) | <= 0.5 LSB | 0.0037 LSB, an upper bound | fast_hot | droop | extracted |
| TOP's coupling to any control line, and to all (LSB switches, project's own) | <= 0.02 fF; <= 0.1 fF | 0 fF; 0 fF | extracted netlist | coupling | (block) |
| logic_bench, logic_reset (sequencer in Icarus) | 0 | 0 and 0 | RTL | logic | RTL |
| DRC (kit's deck), LVS, extraction: all six blocks | 0; match | 0; match, each | | | (block) |
| latch_up_ties (LU.b) and wide_metal_space, each block (project's own) | 0 | 0 | | rules | (block) |
| model_yield: draws with \|DNL\| <= 0.5 LSB and \|INL\| <= 1 LSB, 40 seeds | >= 0.95 | 1.00 (40 of 40) | slow_cold; stretch \|INL\| <= 0.5 LSB also 40 of 40 | model | model |
| model_inl_nominal: no mismatch draw (project's own) | <= 1 LSB | 0.028 LSB (fast_hot) | tt 0.021, slow_cold 0.019 | model | model |
| model_agreement: MSB-boundary DNL, model against transistors, 3 draws | <= 0.15 LSB | 0.062 LSB | slow_cold | agree | model and extracted |
| flow_violations, after routing | 0 | 0 | slow and fast Liberty | flow | routed sequencer |
| flow_setup, flow_hold, 5 % derate | >= 0 ns | setup 8.669 ns, hold 0.123 ns | | flow | routed sequencer |

The project's margin goals ([[goal]] in signoff/gemsa.toml and signoff/gemsa_buf.toml), same run, all met: noise
59.24 uV against 59.5; phase margin 71.7 deg against 63.3, 68.2 deg at the low-supply crossing; AVDD current
44.26 uA against 45; settling 1.448 us against 1.5; wake-up 6.39 us against 7.5; first conversion 0.092 LSB against
0.1. The sign-off's table marks every whole-circuit row "met" and names its netlist "configured", the six layouts
extracted; it prints no deck whose kit devices are outside a layout. Each block's configuration prints such a note
for its bench, since there the other five blocks are transistors on their schematics. The planted faults, each
caught: the AZ clamp that never closes (function_tt, 602 LSB), VREFH on the wrong string unit (LVS), a thin string
joint (string_taps, 0.18 to 0.22 LSB), one input-pair finger on the wrong drain (LVS), a one-flop CODE synchroniser
(logic bench, 55 failures), a string unit drawn at the wrong width (model_inl_nominal_tt, 3.16 LSB), and a switch's
gate line run along TOP (the LSB switches' function_tt, 1.85 LSB). Records made outside CI, the crossings of the
supply, process and temperature ranges among them, are in the design notes.

## Commands

Set up a fresh machine (as root; Debian packages and PyPI) and build what the benches need, the sequencer's d_cosim
library, the benches' stimulus and the six blocks' GDS:

    bash .ci/setup && make

Run the tests: pytest on the project's own code, then the sign-off of the six blocks and of the whole circuit, eight
simulations at once:

    make test

Other targets: `make probe` (10 us of the whole circuit at tt, timed), `make plot` (the datasheet's plots),
`make layout-plot` (the layout pictures), `make gmid` (the gm/ID tables), and the records outside CI in build/records/,
each described in the design notes: `make crossings`, `make mismatch`, `make pdpulse`, `make tapron`, `make residue`,
`make halved`, `make model-corners`, `make buffer-schematic`. One bench at one corner while working:
`signoff sim signoff/gemsa.toml BENCH --corner tt`.

## Tools it needs

- `signoff`, the sign-off command of this machine, which judges the benches against the specification's locked rows
  (signoff/gemsa.limits.toml and signoff/gemsa_array.limits.toml; the other blocks' configurations include the same
  corners from signoff/corners.toml) and runs the kit's DRC, LVS (netgen) and extraction (Magic). Its last line is
  the verdict: only SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the pending list,
  signoff/pending.
- ngspice 45 with XSPICE d_cosim and its vlnggen script, Verilator 5, Icarus Verilog (the sequencer's bench),
  GNU make and g++, Python 3 with pytest and gdstk (the layouts), and matplotlib for `make plot`.
- Yosys (with read_slang) and OpenROAD, and OpenROAD-flow-scripts in $FLOW_HOME (default /opt/orfs/flow) with its
  ihp-sg13g2 platform, for the sequencer's flow.
- KLayout's Python module in $PYTHON_EXE (default /opt/eda/bin/python3): the kit's device cells and the project's
  rule script.
- The IHP SG13G2 kit under $PDK_ROOT (ihp-sg13g2/libs.tech/ngspice and libs.tech/klayout).

.ci/setup installs what comes from Debian and PyPI and fails, naming it, when a tool of the machine's image or the
kit is missing.

## CI cost

CI (.ci/run on a clean clone with an empty HOME) runs the sign-off with eight simulations at once: six for the whole
circuit's configuration and two for the six blocks' configurations, one after another. The closing run, on an 8-core
machine, took 31 min 16 s of wall time and 11,878 s of user time from set-up to the verdict. The budget is 320
probes: user time over that of `make probe`, the least of three runs on the same idle machine (29.38, 32.67 and
27.54 s). The closing run took 431 probes, so the budget is not met. A second clean-clone
run, on bc3c3d0, which changes only documents, gave the same verdicts and figures in 28 min 24 s and 10,835 s (393
probes); the user time of a run varies by about 10 % on this machine. A third, on 8149ef5 (documents only), ended
every configuration SIGNOFF PASS in 32 min 02 s and 11,784 s (428 probes), and the worst figure of each of the whole
circuit's rows in its report equals the table's (the blocks' configurations were not compared). The unmet budget
stands in signoff/pending, and design note 53 gives its causes and three attempts. Each configuration's share is
the sum of its runs' times in the closing run (each run is one thread):

| configuration | seconds | probes |
|---|---|---|
| gemsa (the whole circuit) | 9,152 | 332 |
| gemsa_array | 1,364 | 50 |
| gemsa_buf | 557 | 20 |
| gemsa_lsbsw | 350 | 13 |
| gemsa_tapsel | 124 | 5 |
| gemsa_pdls | 86 | 3 |
| gemsa_bias | 77 | 3 |
