GEMSA supply bench: AVDD current in power-down from its operating point, in hold at code 512, then in power-down again.
* Stimulus and measurement windows from benches/dacmeas.py
.include ../circuit/gemsa_top.sp
.include fixture.sp
.model gemsa_stim d_source input_file="$ROOT/build/stim/supply.vec"

* The transient starts from the power-down operating point, the state a long sleep reaches, whose current is the
* first figure. As in the wake bench, the operating point needs more than ngspice's default 100 Newton iterations,
* and the post rejects a fall-back to a transient one.
.options itl1=1000

.control
save v(out) v(ready) i(vavdd)
set xtrtol=7
tran 5n 25.1u 0 20n
rusage traniter tranpoints accept rejected trantime
linearize v(out) v(ready) i(vavdd)
set wr_singlescale
set wr_vecnames
wrdata wave.dat v(out) v(ready) i(vavdd)
echo "supply bench: waveform written"
.endc
.end
