GEMSA design review
===================

The plan was reviewed before any circuit (findings R1 to R12), the second review of the plan added S1,
the first landed circuit was reviewed on the schematic at all three corners (D1 to D7), the built
specification with its drawn unit array, model and flow (E1 to E3), and the drawn buffer and bias (G1 to
G3, with four minor findings, G4 to G7), and the datasheet's power-down and reference figures (H1). Each row
gives the failing case, its severity, what the project did about it, and the test or run that covers
it. A bench named here is a plain deck in benches/ run by the sign-off configuration signoff/gemsa.toml
unless the row says otherwise; its figures are in the README's table of results.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - Hold at fast_hot: gate tunnelling and leakage onto the floating top plate TOP droop the held
       output (about 70 pA on 4 pF moves OUT by 0.5 LSB in 6 to 40 us).
     - serious
     - Input pair sg13_hv_pmos; AZ switch an NMOS-only T-switch whose middle node is clamped to VCM
       in hold, its TOP-side device thick oxide (design note 17); no dummy on TOP; maximum hold time
       in the datasheet.
     - droop bench at fast_hot, rows droop and droop_at_hold_limit, i_top_pa printed; wake row at
       every corner; planted fault az_clamp_never_closes (the clamp never closes), caught by the
       droop row until the buffer of design note 30 and by function_tt since (design note 29).
   * - R2
     - Noise at 85 C: kT/C on both plates, VCM noise and the buffer's noise sum to 72 to 95 uV
       against 70 uV.
     - serious
     - VCM is the VREFL pin; Ctot 8 pF; Cc 9.8 pF; 10 pF on OUT inside the buffer and degenerated
       sinks, mirror and load (design note 16).
     - noise bench at every corner at 85 C: vn_frozen_uv (AZ loop, worst of codes 0, 512 and 1023),
       vn_hold_uv and their sum vn_uv, row noise.
   * - R3
     - A PD pulse shorter than a clock, or PD with the clock stopped, leaves the sequencer in hold
       with TOP floating and converts nothing after release.
     - serious
     - PD is an asynchronous-assert, synchronous-release reset; in reset AZ and every SO close and
       SA/SB open.
     - logic bench (rows logic_bench and logic_reset): 20 ns PD pulse, PD with the clock stopped,
       release; PD-pulse bench, a 20 ns pulse in hold at tt on the whole circuit (``make pdpulse``),
       recorded in the design notes.
   * - R4
     - CODE written during power-down or across a clock edge converts a stale or mixed word.
     - serious
     - CODE through two flops, accepted when two samples agree; the register follows it through PD,
       WAKE and DIS and freezes from AZ to the update edge.
     - logic bench: code during PD, during WAKE, mid-sequence, and a change skewed across a clock
       edge; planted fault fault_logic (a one-flop CODE synchroniser) fails the logic bench.
   * - R5
     - The NMOS output stage near OUT = 0.10 V loses gain and bows INL.
     - serious
     - Folded-cascode first stage, gain of several hundred; thick-oxide output device.
     - loop bench prints a0_db_010, a0_db_0225 and a0_db_035 at every corner; rows function_tt and
       function_corners; the error model takes the buffer's input error e(OUT) over the whole output
       range from a block run (model bench, row model_yield; ``make model-corners`` at every corner).
   * - R6
     - Power-down grounded IBIAS, so a real 1 uA source on AVDD kept flowing.
     - serious
     - A series switch opens IBIAS in power-down; the benches feed IBIAS from a source on AVDD that
       stops when the pin opens.
     - supply bench, row supply_powerdown, with that source counted in AVDD's current.
   * - R7
     - With AVDD 1.32 V and DVDD 1.08 V the AVDD-side power-down buffer leaks.
     - moderate
     - gemsa_pdls, a cross-coupled level shifter from DVDD to AVDD with no static current.
     - supply and wake benches at (AVDD, DVDD) = (1.32, 1.08) and (1.08, 1.32) at both extremes,
       ``make crossings``, recorded in the design notes.
   * - R8
     - The hold loop has no DC path, so .op rails OUT and .ac and .noise linearise a saturated
       stage.
     - serious
     - A labelled bench-only 1 Gohm path from OUT to TOP less the held charge's voltage, in the loop
       and noise benches only (1 Tohm would let TOP's pA leakage move the operating point by volts).
     - loop and noise benches print op_check_mv; the noise bench fails above 20 mV.
   * - R9
     - The wake count left out DIS and the synchroniser.
     - moderate
     - WAKE (30 cycles) takes the place of DIS; the update edge comes 4.9 to 5.0 us after PD release.
     - logic bench (update edge after release); wake row at every corner.
   * - R10
     - CI time: the locked rows ask for thousands of simulated microseconds.
     - serious
     - Agreement only at slow_cold; bridges drive each block's input inverter through 1 kohm;
       seconds per simulated us measured on a 10 us probe first.
     - ``make probe``; agree bench at slow_cold only, three draws (row model_agreement); the README
       records the closing CI run's user time in probes and its wall time (see D2). With all six
       blocks drawn the closing CI run takes 431 probes against 320, which is pending (design note 53).
   * - R11
     - msb and agree at default tolerances are wrong by more than the DNL measured.
     - serious
     - Tolerances tight enough that halving them moves no figure by more than 0.02 LSB.
     - one halved-tolerance msb run at tt, repeated after each change to the simulation settings,
       recorded in the design notes.
   * - R12
     - The sg13_hv_pmos pair needs headroom at slow_cold (0.84 V source-gate at 4 uA in 20/1 um).
     - serious
     - Wide pair (400/1 um each), well on its common source, tail sized for about 0.1 V.
     - loop and wake rows at slow_cold; ``make crossings``.
   * - S1
     - The held output droops without limit while READY stays high, and writing the same code again
       does nothing.
     - serious
     - REFRESH pin, whose rising edge reruns the sequence at the unchanged code; READY falls after
       HOLD_CYCLES = 8192 cycles of hold (819.2 us at 10 MHz), stated in the datasheet.
     - logic bench (REFRESH reruns, READY times out); row droop_at_hold_limit at fast_hot.
   * - D1
     - AZ-loop phase margin with the real string and tap selector: 49.0 to 53.2 deg at codes 0 and
       1023 (the 8 pF array behind the AZ T-switch's 4 to 5 kohm, a pole near 4 MHz); the bench's
       5 kohm stand-ins hid it.
     - serious
     - Miller Cc from 9.8 to 13.5 pF, which lowers the crossover below the pole (design note 18):
       61.6 deg at worst over the three corners and M = 0, 16 and 31, 56.3 deg at worst over the
       crossings; Cc 15.9 pF since design note 30, 64.3 deg at worst over the three corners; with the
       buffer drawn, 63.9 deg in the whole circuit and 63.7 deg in the buffer's own configuration,
       which extracts its wire resistance too (design note 37); Cc 16.8 pF and 15 pF on OUT since
       design note 51, 71.7 deg at worst with all six blocks drawn.
     - loop bench with the real string and tap selector at M = 0, 16 and 31, pm_deg the worst, row
       phase_margin at every corner; noise bench's frozen part at its worst code.
   * - D2
     - CPU: the whole run used about 200 CPU-minutes, the msb transient 80 time points a clock
       cycle; CI has 120 minutes and may have 2 cores.
     - serious
     - xtrtol 7, chgtol 1e-12, a 20 ns largest step and a triangle bench clock, 5 time points a
       cycle in hold (design note 19): one msb sweep alone at tt 407 s, against 741 s with 5 ns clock
       edges and 1286 s before any change, on one machine; 183 s on the machine of the closing CI
       run (60.3 CPU-minutes for ``make test`` with set-up; 84.5 on another machine the day before);
       the loop bench solves with KLU (design note 20). With the array's wire resistance every bench
       solves with KLU (design note 28): 78.3 CPU-minutes for ``make test`` in that change's closing
       run. The loop and noise benches solve one loop at a time (design note 32); the drawn buffer
       is extracted with capacitance only in the whole circuit (design note 38): 82.6 CPU-minutes in
       the closing run with the buffer and the bias drawn. On a machine as slow as the 407 s one,
       the whole run would exceed 90 CPU-minutes. With all six blocks drawn one msb sweep took 617
       to 713 s at eight simulations at once, over the 10 minutes asked for one alone, which was not
       timed (design notes, "Simulation cost").
     - ``make test`` cost recorded in the README; per-bench seconds in the design notes ("Simulation
       cost"); R11 rerun with the present settings (``make halved``), not rerun on the drawn blocks.
   * - D3
     - Code change to update edge is 2.5 to 2.6 us, not 2.3 to 2.5 us; READY rose 90 ns before the
       msb and function windows opened.
     - minor
     - Timing corrected in the datasheet and the sequencer's header; the windows moved later after
       READY.
     - datasheet timing table; dacmeas.py fails on READY low in a window (its tests).
   * - D4
     - The droop bench's i_top_pa divided by the nominal 8 pF at fast_hot, where cap_bcs gives
       7.2 pF.
     - minor
     - The bench takes the corner's Ctot from the kit's capacitance per area.
     - droop bench; tests of dacmeas.py.
   * - D5
     - The settle bench's falling half is the recovery from VCM after DIS, not a full-scale fall.
     - minor
     - Labelled as such in the bench and the datasheet.
     - settle bench (t_recover_us is that recovery); tests of dacmeas.py.
   * - D6
     - The project's pytest reran the sequencer bench, which the sign-off's logic rows already judge.
     - minor
     - The wrapper is removed; the bench stays a sign-off command bench.
     - logic rows.
   * - D7
     - The review table sat at docs/review.md; test inputs were made inline.
     - minor
     - doc/ is the one documents folder with this table; test inputs the project writes go in
       tests/cases/.
     - this table; tests/cases/.
   * - E1
     - String wiring on the drawn array: the fold put consecutive units up to 248 um apart and each
       series joint was the tap's 0.5 um Metal2 track, carrying the string's current; extracted with
       wire resistance and solved alone at tt, the taps sat up to 5.96 LSB off (tap 17), which the
       capacitance-only extraction that every bench simulated hid.
     - serious
     - The string redrawn as a two-row serpentine with short joints across neighbouring heads, tap
       tracks that carry no string current and 2.5 um reference straps; the array extracted with
       wire resistance (parasitics = "rc") in both configurations (design note 26): at most 0.014 LSB
       at any tap and corner.
     - taps bench, row string_taps (0.1 LSB) in signoff/gemsa_array.toml; the function, msb, model
       and agree rows on the RC-extracted array; planted fault string_joint_long_thin (the turn drawn
       as a 0.2 um line) caught by string_taps.
   * - E2
     - The tap selector is NMOS-only where the specification names transmission gates.
     - minor
     - Kept: below 0.35 V a PMOS half does not conduct. The top tap's switch at slow_cold reads
       2084.2 ohm alone and 2084.2 ohm with a 4/0.13 um PMOS half (0.0007 % lower; the PMOS alone
       2.95e8 ohm); the bottom tap's 525.6 ohm either way (design note 3).
     - tapron record (``make tapron``, benches/tapron.sp, slow_cold).
   * - E3
     - The model takes the auto-zero residue at code 512 and holds it at every code; the residue
       moves with the bus impedance.
     - minor
     - The residue measured at M = 0, 16 and 31 at each corner; holding it leaves out at most
       0.094 LSB of INL and 0.0076 LSB of DNL (fast_hot), stated in the model's documentation and
       printed by the model bench. Three runs a draw would have cost 11 to 13 s a draw.
     - residue record (``make residue``: tt, slow_cold, fast_hot, the present circuit).
   * - G1
     - The first conversion after PD release is frozen wrong: the first auto-zero samples while the
       output stage's bias VBL still settles; code 0 converted first read 21 uV (0.086 LSB) off the same
       code converted again, and the wake, function and offset benches could not tell.
     - serious
     - VBL's slow tail came from XCLU (1 pF) across XLU's degeneration; XCLU is now 0.25 pF (design
       note 41). A longer WAKE was measured and hardly helped. The function and offset benches convert
       one code before their first measured code.
     - wake bench at every corner: the code converted again after REFRESH, first_error_lsb, row
       first_conversion (0.5 LSB) with a goal of 0.1 LSB, and t_wake_us to within 0.5 LSB of the warm
       conversion (row wake).
   * - G2
     - Phase margin at AVDD = DVDD = 1.08 V, fast and hot: 58.5 deg at M = 0 against 63.7 deg at the
       fast_hot corner; low DVDD raises the auto-zero and tap switches' resistance.
     - serious
     - XAZ1 3 um wide, from 1.5 um (design note 42).
     - loop bench in signoff/gemsa_buf.toml at every corner with AVDD = DVDD = 1.08 V, row
       phase_margin_low_supply (55 deg) and its goal (63.3 deg); crossings record (``make crossings``)
       on the drawn blocks (design notes, recorded runs outside CI).
   * - G3
     - Power-down leaves buffer nodes held by leakage alone (VSN, VCN, TAIL, TD): the power-down
       operating point is singular and the state a long sleep reaches is never simulated.
     - serious
     - Small NMOS clamps on PD hold VSN, VCN, TAIL, TD, VBL and TM in the buffer and NC in the bias
       (design note 43).
     - wake bench at every corner started from the power-down operating point (no uic), its post
       failing the run when ngspice falls back to a transient operating point; the supply bench's
       iterations and CPU time before and after, and the bench itself started from the
       power-down operating point (design notes 52 and "Simulation cost"). That operating point has
       every switch open, since the sequencer's d_cosim outputs are low at DC; they take the reset
       state in the first nanosecond. At two crossings (fast, 85 C, DVDD 1.08 V) both benches stop
       there, which stands in signoff/pending (crossings record).
   * - G4
     - The loop bench printed op_check_mv with no row, so a wrong operating point would not fail it.
     - minor
     - A row on it.
     - loop bench, row loop_operating_point (at most 1 mV either way, every corner).
   * - G5
     - The string's units 0 to 15 sit in one row and 16 to 31 in the other, 29 um apart: a gradient
       across the rows puts a step at tap 16 (0.075 LSB at 0.001 %/um).
     - minor
     - Not mended in this change. The kit's mismatch model has no gradient, so no bench shows the
       step; the array's floorplan is open again when the macro is assembled.
     - none yet.
   * - G6
     - TAIL's n-well (545 um2) has no capacitance to the substrate in the buffer's extraction.
     - minor
     - Not mended in this change, and the well's capacitance was not estimated.
     - none yet.
   * - G7
     - The model's held-residue bounds are constants from a run on the schematic buffer.
     - minor
     - Not rerun in this change.
     - residue record (``make residue``), not rerun on the drawn blocks.
   * - H1
     - Datasheet claimed leakage-only power-down; the string draws 7.1 to 8.5 uA from VREFH then.
       Offset and gain error omitted their 50 ohm sources.
     - minor
     - Datasheet states both.
     - None; no bench measures reference or DVDD current.
