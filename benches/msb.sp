GEMSA msb bench: the whole circuit writes codes 0 and 1023 and both codes of each of the 31 MSB boundaries.
* Stimulus and measurement windows from benches/dacmeas.py
.include ../circuit/gemsa_top.sp
.include fixture.sp
.model gemsa_stim d_source input_file="$ROOT/build/stim/msb.vec"

.control
save v(out) v(ready)
set xtrtol=7
tran 5n 324.1u 0 20n uic
rusage traniter tranpoints accept rejected trantime
linearize v(out) v(ready)
set wr_singlescale
set wr_vecnames
wrdata wave.dat v(out) v(ready)
echo "msb bench: waveform written"
.endc
.end
