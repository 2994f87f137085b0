GEMSA probe: 10 us of the whole circuit at one corner, power-down released with code 1023 waiting.
* No row reads it; `make probe` times it.
.include ../circuit/gemsa_top.sp
.include fixture.sp
.model gemsa_stim d_source input_file="$ROOT/build/stim/wake.vec"

.control
save v(out)
set xtrtol=7
tran 5n 10u 0 20n uic
rusage traniter tranpoints accept rejected trantime
meas tran probe_out_mv find v(out) at=10u
let probe_out_mv = probe_out_mv*1000
print probe_out_mv
.endc
.end
