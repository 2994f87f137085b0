GEMSA agreement deck: the whole circuit's MSB-boundary sweep, saving the taps and printing the plates' draws
.include corner.sp
.include cells.sp
.include $ROOT/benches/fixture.sp
.model gemsa_stim d_source input_file="$ROOT/build/stim/msb.vec"

.control
save v(out) v(ready) v(vrefl) v(vrefh) v(xdut.xdac.t1) v(xdut.xdac.t2) v(xdut.xdac.t3) v(xdut.xdac.t4) v(xdut.xdac.t5) v(xdut.xdac.t6) v(xdut.xdac.t7) v(xdut.xdac.t8) v(xdut.xdac.t9) v(xdut.xdac.t10) v(xdut.xdac.t11) v(xdut.xdac.t12) v(xdut.xdac.t13) v(xdut.xdac.t14) v(xdut.xdac.t15) v(xdut.xdac.t16) v(xdut.xdac.t17) v(xdut.xdac.t18) v(xdut.xdac.t19) v(xdut.xdac.t20) v(xdut.xdac.t21) v(xdut.xdac.t22) v(xdut.xdac.t23) v(xdut.xdac.t24) v(xdut.xdac.t25) v(xdut.xdac.t26) v(xdut.xdac.t27) v(xdut.xdac.t28) v(xdut.xdac.t29) v(xdut.xdac.t30) v(xdut.xdac.t31)
set xtrtol=7
tran 5n 324.1u 0 20n uic
rusage traniter tranpoints accept rejected trantime
linearize
set wr_singlescale
set wr_vecnames
wrdata wave.dat v(out) v(ready) v(vrefl) v(vrefh) v(xdut.xdac.t1) v(xdut.xdac.t2) v(xdut.xdac.t3) v(xdut.xdac.t4) v(xdut.xdac.t5) v(xdut.xdac.t6) v(xdut.xdac.t7) v(xdut.xdac.t8) v(xdut.xdac.t9) v(xdut.xdac.t10) v(xdut.xdac.t11) v(xdut.xdac.t12) v(xdut.xdac.t13) v(xdut.xdac.t14) v(xdut.xdac.t15) v(xdut.xdac.t16) v(xdut.xdac.t17) v(xdut.xdac.t18) v(xdut.xdac.t19) v(xdut.xdac.t20) v(xdut.xdac.t21) v(xdut.xdac.t22) v(xdut.xdac.t23) v(xdut.xdac.t24) v(xdut.xdac.t25) v(xdut.xdac.t26) v(xdut.xdac.t27) v(xdut.xdac.t28) v(xdut.xdac.t29) v(xdut.xdac.t30) v(xdut.xdac.t31)
* the capacitor draws
.endc
.end
