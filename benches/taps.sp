GEMSA taps bench: the unit array's string alone, each tap against an even division of the reference pins.
* The string carries its DC current through the drawn joints and straps, so the extracted netlist with wire
* resistance shows what the wiring adds to each tap. Nothing else loads the taps.

.param vrefl=0.10 vrefh=0.35

* References through the readout's 50 ohm
VREFH vrefh_src 0 {vrefh}
RREFH vrefh_src vrefh 50
VREFL vrefl_src 0 {vrefl}
RREFL vrefl_src vrefl 50

xarray vrefl vrefh t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ top bt b0 b1 b2 b3 b4 0 gemsa_array

* Bench-only DC paths for the capacitor array's floating plates
RTOP top 0 1g
RBT bt 0 1g
RB0 b0 0 1g
RB1 b1 0 1g
RB2 b2 0 1g
RB3 b3 0 1g
RB4 b4 0 1g

* Two points of a settled transient, so that the table has a time scale
.control
tran 0.5u 1u
set wr_singlescale
set wr_vecnames
wrdata wave.dat v(vrefl) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14)
+ v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30)
+ v(t31) v(vrefh)
echo "taps bench: taps written"
.endc
.end
