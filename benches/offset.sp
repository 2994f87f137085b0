GEMSA offset bench: wake-up and one update at code 512, where the ideal output is Bus B itself.
* Stimulus and measurement windows from benches/dacmeas.py
.include ../circuit/gemsa_top.sp
.include fixture.sp
.model gemsa_stim d_source input_file="$ROOT/build/stim/offset.vec"

.control
save v(out) v(ready) v(xdut.xdac.busb)
set xtrtol=7
tran 5n 14.1u 0 20n uic
rusage traniter tranpoints accept rejected trantime
linearize v(out) v(ready) v(xdut.xdac.busb)
set wr_singlescale
set wr_vecnames
wrdata wave.dat v(out) v(ready) v(xdut.xdac.busb)
echo "offset bench: waveform written"
.endc
.end
