GEMSA settle bench: the whole circuit steps its output 0 to 1023 to 0 into 2 pF.
* Stimulus and measurement windows from benches/dacmeas.py
.include ../circuit/gemsa_top.sp
.include fixture.sp
.model gemsa_stim d_source input_file="$ROOT/build/stim/settle.vec"

.control
save v(out) v(ready) v(xdut.sot)
set xtrtol=7
tran 5n 25.1u 0 20n uic
rusage traniter tranpoints accept rejected trantime
linearize v(out) v(ready) v(xdut.sot)
set wr_singlescale
set wr_vecnames
wrdata wave.dat v(out) v(ready) v(xdut.sot)
echo "settle bench: waveform written"
.endc
.end
