GEMSA droop bench: code 512 held for 200 us
* Stimulus and measurement windows from benches/dacmeas.py
.include ../circuit/gemsa_top.sp
.include fixture.sp
.model gemsa_stim d_source input_file="$ROOT/build/stim/droop.vec"

* Ctot in pF at this corner's capacitance per area, written with the waveform for the post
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
