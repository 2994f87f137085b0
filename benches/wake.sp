GEMSA wake bench: power-down is released with code 1023 waiting, and the same code is converted again after REFRESH.
* Stimulus and measurement windows from benches/dacmeas.py
.include ../circuit/gemsa_top.sp
.include fixture.sp
.model gemsa_stim d_source input_file="$ROOT/build/stim/wake.vec"

* The transient starts from the power-down operating point. The sequencer's d_cosim and the bridges into about 120
* static inverters need more than ngspice's default 100 Newton iterations at fast_hot, and then it falls back to a
* transient operating point, which the post rejects.
.options itl1=1000

.control
save v(out) v(ready)
set xtrtol=7
tran 5n 17.1u 0 20n
rusage traniter tranpoints accept rejected trantime
linearize v(out) v(ready)
set wr_singlescale
set wr_vecnames
wrdata wave.dat v(out) v(ready)
echo "wake bench: waveform written"
.endc
.end
