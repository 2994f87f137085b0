GEMSA supply bench: AVDD current in hold at code 512, then in power-down.
* Stimulus and measurement windows from benches/dacmeas.py
.include ../circuit/gemsa_top.sp
.include fixture.sp
.model gemsa_stim d_source input_file="$ROOT/build/stim/supply.vec"

.control
save v(out) v(ready) i(vavdd)
set xtrtol=7
tran 5n 70.1u 0 20n uic
rusage traniter tranpoints accept rejected trantime
linearize v(out) v(ready) i(vavdd)
set wr_singlescale
set wr_vecnames
wrdata wave.dat v(out) v(ready) i(vavdd)
echo "supply bench: waveform written"
.endc
.end
