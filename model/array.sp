GEMSA model deck: the unit array's tap voltages and capacitor weights at one corner and mismatch draw
.include corner.sp
.include cells.sp

* References through the readout's 50 ohm
VRH rh 0 {vrefh}
RRH rh vrefh 50
VRL rl 0 {vrefl}
RRL rl vrefl 50

XARRAY vrefl vrefh t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 
+ top bt b0 b1 b2 b3 b4 0 gemsa_array

* Top and bottom plates held at VCM
VTOP top 0 dc {vrefl} ac 0
VBT bt 0 dc {vrefl} ac 0
VB0 b0 0 dc {vrefl} ac 0
VB1 b1 0 dc {vrefl} ac 0
VB2 b2 0 dc {vrefl} ac 0
VB3 b3 0 dc {vrefl} ac 0
VB4 b4 0 dc {vrefl} ac 0

.control
set num_threads=1

* Taps: the string carries no other load in hold
op
print v(vrefl) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31) v(vrefh)

* Each plate's capacitance to TOP, one plate driven at a time: C = Im(I_TOP) / (2 pi f)
foreach plate bt b0 b1 b2 b3 b4
  alter @v{$plate}[acmag] = 1
  ac lin 1 1meg 1meg
  let c_$plate = imag(i(vtop)) / (2 * pi * 1e6)
  print c_$plate
  alter @v{$plate}[acmag] = 0
end

* TOP's own capacitance, plates at AC ground: the array's share of the feedback factor
alter @vtop[acmag] = 1
ac lin 1 1meg 1meg
let c_top = -imag(i(vtop)) / (2 * pi * 1e6)
print c_top
.endc
.end
