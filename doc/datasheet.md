# GEMSA datasheet (first cut)

GEMSA is a 10-bit reference DAC hard macro in IHP SG13G2 for a bridge-sensor readout that sleeps between
measurements. It sets a programmable offset of 0.10 V to 0.35 V (VREFL to VREFH), which the readout subtracts ahead
of its gain stage. Five MSBs come from a 32-unit rppd string; five LSBs from a binary cap_cmim array used flip-around
on an auto-zeroed PMOS-input Miller buffer; an on-macro sequencer runs the discharge, auto-zero and update phases.

Status: the whole circuit, with the unit array extracted from its drawn layout and the other blocks as transistors on
the schematic, meets every built row of the specification at every corner its row names (CI sign-off run, 24 December
2026). The other blocks are not drawn yet; the error model (yield over 40 seeds) is not built. Every figure below names
the run that made it; the README's table of results is the current list.

## Transfer function

    V(D) = Vt[M] + (Vt[M+1] - Vt[M]) * L / 32,     M = D[9:5], L = D[4:0],
    Vt[k] = VREFL + k (VREFH - VREFL) / 32          (tap pitch 7.8125 mV, LSB 244.14 uV at 0.10 / 0.35 V)

The output is free of the buffer's offset and of the top plate's parasitic capacitance (flip-around, auto-zeroed).
MSB-boundary steps are monotonic by construction.

## Pins (gemsa_top)

| pin | type | direction | description |
|---|---|---|---|
| AVDD | supply | in | analog supply, 1.08 to 1.32 V |
| DVDD | supply | in | digital supply (sequencer, switch drivers), 1.08 to 1.32 V, independent of AVDD |
| VSS | ground | in | common ground |
| VREFH | analog | in | upper reference, 0.35 V, from a low-impedance source; carries the string's 8 uA |
| VREFL | analog | in | lower reference, 0.10 V; also the buffer's VCM (a separate wire in layout) |
| IBIAS | analog | in | 1 uA bias current into the pin, from a source on AVDD; opened in power-down |
| OUT | analog | out | DAC output, 0.10 to 0.35 V, into up to 2 pF; pulled to VSS in power-down |
| CLK | digital | in | sequencer clock, 10 MHz |
| RST_N | digital | in | reset, active low, asynchronous assert |
| PD | digital | in | power-down, active high: acts on the analog at once (no clock) and resets the sequencer |
| REFRESH | digital | in | a rising edge reruns the conversion at the unchanged code (synchronised) |
| CODE0..CODE9 | digital | in | the code, asynchronous (two-flop synchroniser, accepted when two samples agree) |
| READY | digital | out | high while the output holds the current code and the hold limit has not run out |

## Timing (10 MHz clock; from rtl/gemsa_seq.sv)

| event | time |
|---|---|
| code change to update edge | up to 1 cycle to the first sampling edge, then 25 cycles: 2.5 to 2.6 us |
| PD release to update edge | up to 1 cycle to the first edge, then 49 cycles: 4.9 to 5.0 us |
| update edge to READY | 20 cycles: 2.0 us |
| maximum hold time with READY high | HOLD_CYCLES = 8192 cycles: 819.2 us |

During the discharge and auto-zero phases the output sits near VREFL (0.10 V): a step of up to 0.25 V follows every
update edge. A falling code therefore falls at the discharge, and after its update edge the output only recovers
from the switching; the settling row's full-scale step is the rise from VREFL to code 1023.

On release from power-down the output first overshoots while the buffer starts (to 374 mV, 1.66 us after the
release, in the update bench at tt with the array extracted and the other blocks on the schematic) and is within 1 mV
of VREFL 3.31 us after the release, before the update edge (doc/update_tt.png, made by `make plot` from the same run).

The held output is charge frozen on the array's top plate, which leaks. READY falls when the hold has lasted
HOLD_CYCLES clock cycles (819.2 us at 10 MHz) without a new update; the output stays held. A rising edge on REFRESH,
or a new code, reruns the conversion (2.5 to 2.6 us, with the output at VREFL meanwhile). The drift over that time at the
fast, hot corner is the droop bench's droop_at_limit_lsb (README). With the clock stopped, the hold timer stops too
and READY stays high: keep CLK running, or refresh before each measurement.
