GEMSA PD-pulse bench: a 20 ns power-down pulse between two clock edges, in hold at code 682.
* Stimulus and measurement windows from benches/dacmeas.py
.include ../circuit/gemsa_top.sp
.include fixture.sp
.model gemsa_stim d_source input_file="$ROOT/build/stim/pdpulse.vec"

.control
save v(out) v(ready)
set xtrtol=7
tran 5n 17.8u 0 20n uic
rusage traniter tranpoints accept rejected trantime
linearize v(out) v(ready)
set wr_singlescale
set wr_vecnames
wrdata wave.dat v(out) v(ready)
echo "pdpulse bench: waveform written"
.endc
.end
