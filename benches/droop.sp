GEMSA droop bench: code 512 held for 200 us; leakage onto the floating top plate moves the output.
* Figures (post): droop_lsb_per_ms, i_top_pa (= -Ctot dOUT/dt, Ctot at this corner) and droop_at_limit_lsb over the sequencer's hold limit. Project's rows droop, droop_at_hold_limit (review finding R1).
* The stimulus (codes, power-down) and the windows that benches/dacmeas.py measures come from one place,
* benches/dacmeas.py; `make` writes the vector file. The deck only simulates and writes the waveform.
.include ../circuit/gemsa_top.sp
.include fixture.sp
.model gemsa_stim d_source input_file="$ROOT/build/stim/droop.vec"

* Ctot in pF, as a node voltage written with the waveform: the 32 units of 12.86 x 12.86 um that hold the output
* in flip-around, at this corner's area capacitance (the kit's cap corners scale it by 0.9 and 1.1), plus the
* model's 40 aF/um of edge. 8.00 pF at typical, 7.21 pF at cap bcs.
VCTOT ctot_pf 0 {32*(cap_carea*12.86*12.86 + 40e-18*4*12.86)*1e12}

.control
save v(out) v(ready) v(ctot_pf)
set xtrtol=7
tran 5n 221.1u 0 20n uic
rusage traniter tranpoints accept rejected trantime
linearize v(out) v(ready) v(ctot_pf)
set wr_singlescale
set wr_vecnames
wrdata wave.dat v(out) v(ready) v(ctot_pf)
echo "droop bench: waveform written"
.endc
.end
