GEMSA update bench: one code change, 0 to 1023, with the phase controls saved
* Settle bench's stimulus, drawn by `make plot` into doc/update_tt.png
.include ../circuit/gemsa_top.sp
.include fixture.sp
.model gemsa_stim d_source input_file="$ROOT/build/stim/settle.vec"

.control
save v(out) v(ready) v(xdut.xdac.top) v(xdut.az) v(xdut.sot) v(xdut.sbt) v(xdut.sa4) v(xdut.xdac.busa)
set xtrtol=7
tran 5n 14u 0 20n uic
rusage traniter tranpoints accept rejected trantime
linearize v(out) v(ready) v(xdut.xdac.top) v(xdut.az) v(xdut.sot) v(xdut.sbt) v(xdut.sa4) v(xdut.xdac.busa)
set wr_singlescale
set wr_vecnames
wrdata wave.dat v(out) v(ready) v(xdut.xdac.top) v(xdut.az) v(xdut.sot) v(xdut.sbt) v(xdut.sa4) v(xdut.xdac.busa)
echo "update bench: waveform written"
.endc
.end
