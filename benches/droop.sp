GEMSA droop bench: code 512 held for 200 us; leakage onto the floating top plate moves the output.
* Figures (post): droop_lsb_per_ms, i_top_pa (= -Ctot dOUT/dt) and droop_at_limit_lsb over the sequencer's hold limit. Project's rows droop, droop_at_hold_limit (review finding R1).
* The stimulus (codes, power-down) and the windows that benches/dacmeas.py measures come from one place,
* benches/dacmeas.py; `make` writes the vector file. The deck only simulates and writes the waveform.
.include ../circuit/gemsa_top.sp
.include fixture.sp
.model gemsa_stim d_source input_file="$ROOT/build/stim/droop.vec"

.control
save v(out) v(ready)
tran 5n 221.1u uic
linearize v(out) v(ready)
set wr_singlescale
set wr_vecnames
wrdata wave.dat v(out) v(ready)
echo "droop bench: waveform written"
.endc
.end
