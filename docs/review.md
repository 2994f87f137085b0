# GEMSA review table

One row for each finding of the plan's design review (the architecture's faults found before any circuit, R1 to R12)
and of the second review of the plan (S1), with the test or run of this project that covers it, or "not yet" and why.
A bench named here is a plain deck in benches/ run by the sign-off configuration signoff/gemsa.toml; its figures and
their status are in the README's table of results.

| id | finding | what the project does | test or run that covers it |
|---|---|---|---|
| R1 | Gate tunnelling and leakage onto the floating top plate TOP droop the held output. | Input pair sg13_hv_pmos (thick oxide); AZ switch an NMOS-only T-switch whose middle node is clamped to VCM in hold, its TOP-side device thick oxide (0.014 pA per mV of TOP - VCM at fast_hot, design note 17), so no device on TOP has its gate high in hold; no dummy on TOP. | droop bench at fast_hot: rows droop (droop_lsb_per_ms) and droop_at_hold_limit; i_top_pa printed; wake row at every corner. |
| R2 | Noise: kT/C on both plates, VCM noise and the buffer's noise sum past 70 uV. | VCM is the VREFL pin; Ctot 8 pF; Cc 9.8 pF (cap_cmim); 10 pF on OUT inside the buffer and degenerated sinks, mirror and load cut the hold loop's noise (docs/design-notes.md, note 16). | noise bench at 85 C: prints vn_frozen_uv (AZ loop, all frequencies) and vn_hold_uv (hold loop) and their sum vn_uv, row noise. |
| R3 | A PD pulse shorter than a clock, or PD with the clock stopped, leaves the sequencer in hold with TOP floating. | PD is an asynchronous-assert, synchronous-release reset; in reset AZ and every SO close and SA/SB open. | tests/test_seq.py (Icarus): 20 ns PD pulse, PD with the clock stopped, release; the sign-off's logic bench runs the same. One transistor run of a 20 ns PD pulse at tt, recorded in docs/design-notes.md. |
| R4 | CODE written during power-down or across a clock edge converts a stale or mixed word. | CODE through two flops, accepted when two samples agree; the register follows it through PD, WAKE and DIS and freezes from AZ to the update edge. | tests/test_seq.py: code during PD, during WAKE, mid-sequence, and a change skewed across a clock edge. |
| R5 | The NMOS output stage near OUT = 0.10 V loses gain and bows INL. | First-stage gain of several hundred (cascoded mirror load); the model will take A(OUT). | loop bench prints a0_db_010 and a0_db_035 at every corner; rows function_tt and function_corners. |
| R6 | Power-down grounded IBIAS, so a real source on AVDD kept flowing. | A series switch opens IBIAS in power-down. The benches feed IBIAS from a 1 uA source on AVDD that stops when the pin opens. | supply bench (ipd_na, row supply_powerdown), counting that source in AVDD's current. |
| R7 | With AVDD 1.32 V and DVDD 1.08 V the PD buffer leaks. | gemsa_pdls: a cross-coupled level shifter from DVDD to AVDD with no static current. | Supply and wake benches at fast_hot at (AVDD, DVDD) = (1.32, 1.08) and (1.08, 1.32), recorded in docs/design-notes.md: ipd_na 5.9 and 4.5, t_wake_us 5.38 and 5.37, all within their limits, so no row was added. |
| R8 | The hold loop has no DC path, so .op rails OUT and .ac/.noise linearise a saturated stage. | A labelled bench-only path from TOP to OUT less the held charge's voltage, in the loop and noise benches only: 1 Gohm rather than 1 Tohm, since TOP's pA leakage at fast_hot through 1 Tohm would move the operating point by volts. | noise bench prints op_check_mv (OUT - BUSB at the operating point) and fails above 20 mV; loop bench prints op_check_mv against its expected levels. |
| R9 | The wake count left out DIS and the synchroniser. | WAKE (30 cycles) takes the place of DIS: update edge 48 cycles after the two-flop release, 5.0 us. | tests/test_seq.py (update edge 48 + 2 cycles after release); wake row at every corner. |
| R10 | CI time: the locked rows ask for thousands of simulated microseconds. | Agreement only at slow_cold (in the lock); bridges drive each block's input inverter through 1 kohm; a 10 us probe first. | `make probe` (benches/probe.sp); the README records seconds per simulated us and each bench's cost from the CI run: the whole run 19.7 minutes on 8 cores, but one msb sweep about 17 minutes a corner against the plan's 10 (5 us code slots, kept: docs/design-notes.md). |
| R11 | msb and agree at default tolerances are wrong by more than the DNL measured. | reltol 1e-4, vntol 0.1 uV, abstol 0.1 pA, Gear (signoff/gemsa.toml). | One halved-tolerance msb run at tt, recorded in docs/design-notes.md: no step moved by more than 0.0026 LSB. |
| R12 | The sg13_hv_pmos pair needs headroom at slow_cold. | Wide pair (400/1 um each), well on its common source, tail sized for about 0.1 V. | loop and wake rows at slow_cold. |
| S1 | The held output droops without limit while READY stays high, and writing the same code again does nothing. | REFRESH pin: its rising edge (two-flop synchronised) reruns the sequence at the unchanged code; the sequencer drops READY after HOLD_CYCLES = 8192 cycles (819.2 us at 10 MHz) of hold; the datasheet states that maximum hold time. | tests/test_seq.py (REFRESH reruns at the same code; READY falls after HOLD_CYCLES); droop bench row droop_at_hold_limit (the drift over the hold limit within 0.5 LSB at fast_hot). |
