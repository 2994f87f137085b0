GEMSA wake bench: power-down is released with code 1023 waiting.
* Stimulus and measurement windows from benches/dacmeas.py
.include ../circuit/gemsa_top.sp
.include fixture.sp
.model gemsa_stim d_source input_file="$ROOT/build/stim/wake.vec"

.control
save v(out) v(ready)
set xtrtol=7
tran 5n 41.1u 0 20n uic
rusage traniter tranpoints accept rejected trantime
linearize v(out) v(ready)
set wr_singlescale
set wr_vecnames
wrdata wave.dat v(out) v(ready)
echo "wake bench: waveform written"
.endc
.end
