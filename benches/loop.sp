GEMSA loop bench: loop gain of the auto-zero and hold loops, and open-loop DC gain
* Each loop is broken at INN by Middlebrook's double injection, with the loop closed for the operating point.

.param vdd=1.2 dvdd=1.2 vrefl=0.10 vrefh=0.35
.param ibias=1u vq=0 vsh=0

.include ../circuit/gemsa_buf.sp
.include ../circuit/gemsa_bias.sp
.include ../circuit/gemsa_array.sp
.include ../circuit/gemsa_tapsel.sp
.include ../circuit/gemsa_lsbsw.sp
.include ../circuit/gemsa_pdls.sp

.include dacphase.sp

* One loop with its own reference sources
.subckt dacloop INN TOP OUT AVDD DVDD VSS params: msb=16 upper=0 hold=0
VRL RL VSS {vrefl}
VRH RH VSS {vrefh}
XD INN TOP OUT VREFL BUSB BT B0 B1 B2 B3 B4 RL RH AVDD DVDD VSS dacphase msb={msb} upper={upper} hold={hold}
.ends dacloop

VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}

* Auto-zero loops at M = 0, 16 and 31, broken at INN
XAZ0 INN0 TOP0 OUT0 AVDD DVDD 0 dacloop msb=0 upper=0 hold=0
VI0 INN0 TOP0 dc 0 ac 1
II0 0 INN0 dc 0 ac 0
XAZ16 INN16 TOP16 OUT16 AVDD DVDD 0 dacloop msb=16 upper=0 hold=0
VI16 INN16 TOP16 dc 0 ac 1
II16 0 INN16 dc 0 ac 0
XAZ31 INN31 TOP31 OUT31 AVDD DVDD 0 dacloop msb=31 upper=1 hold=0
VI31 INN31 TOP31 dc 0 ac 1
II31 0 INN31 dc 0 ac 0

* Hold loop at M = 16, broken at INN
XH INNH TOPH OUTH AVDD DVDD 0 dacloop msb=16 upper=0 hold=1
VIH INNH TOPH dc 0 ac 1
IIH 0 INNH dc 0 ac 0
* Bench-only DC path, Vq for the array's charge through 1 Gohm to TOP
VQH OUTH OQH dc {vq}
RQH OQH TOPH 1G

* Open-loop gain
VRLO RLO 0 {vrefl}
RRLO RLO VCMO 50
BIBO AVDD IBO I = {ibias}*tanh(V(AVDD,IBO)/0.05)
RIBO AVDD IBO 100meg
XPO 0 PDAO PDBAO AVDD DVDD 0 gemsa_pdls
XBO IBO VBPO VBNO PDAO PDBAO AVDD 0 gemsa_bias
XUO VCMO INNO OUTO VBPO VBNO PDAO PDBAO AVDD 0 gemsa_buf
* OUT = VREFL + Vsh, DC feedback through L and AC drive through C
VSHO OUTO FBO dc {vsh}
LBO FBO INNO 1e9
CBO INNO ACO 1
VACO ACO 0 dc 0 ac 1
CLO OUTO 0 2.03p

.control
set num_threads=1
let nerr = 0

* Hold and open loop at OUT = 0.10 V
op
set pop1 = $curplot
let opc_0 = abs(v(out0) - v(xaz0.vrefl))
let opc_16 = abs(v(out16) - v(xaz16.vrefl))
let opc_31 = abs(v(out31) - v(xaz31.vrefl))
let opc_h1 = abs(v(outh) - v(xh.vrefl))
ac dec 20 0.1 1g
set pac1 = $curplot
let tv_0 = -v(top0)/v(inn0)
let tv_16 = -v(top16)/v(inn16)
let tv_31 = -v(top31)/v(inn31)
let tv_h1 = -v(toph)/v(innh)
let a0_1 = mag(v(outo)/v(inno))
alter vi0 ac = 0
alter ii0 ac = 1
alter vi16 ac = 0
alter ii16 ac = 1
alter vi31 ac = 0
alter ii31 ac = 1
alter vih ac = 0
alter iih ac = 1
ac dec 20 0.1 1g
set pac2 = $curplot
let t_0 = 1/(1/(1+{$pac1}.tv_0) + 1/(1+i(vi0)/(1-i(vi0)))) - 1
let t_16 = 1/(1/(1+{$pac1}.tv_16) + 1/(1+i(vi16)/(1-i(vi16)))) - 1
let t_31 = 1/(1/(1+{$pac1}.tv_31) + 1/(1+i(vi31)/(1-i(vi31)))) - 1
let t_h1 = 1/(1/(1+{$pac1}.tv_h1) + 1/(1+i(vih)/(1-i(vih)))) - 1

* Hold at OUT = 0.35 V, open loop at 0.225 V
alter vqh dc = 0.25
alter vsho dc = 0.125
alter vih ac = 1
alter iih ac = 0
op
set pop2 = $curplot
let opc_h2 = abs(v(outh) - v(xh.vrefl) - 0.25)
ac dec 20 0.1 1g
set pac3 = $curplot
let tv_h2 = -v(toph)/v(innh)
let a0_2 = mag(v(outo)/v(inno))
alter vih ac = 0
alter iih ac = 1
ac dec 20 0.1 1g
set pac4 = $curplot
let t_h2 = 1/(1/(1+{$pac3}.tv_h2) + 1/(1+i(vih)/(1-i(vih)))) - 1

* Open loop at OUT = 0.35 V
alter vsho dc = 0.25
ac dec 20 0.1 1g
let a0_3 = mag(v(outo)/v(inno))

* Unity-gain crossings and phase margins
let t_0 = {$pac2}.t_0
let t_16 = {$pac2}.t_16
let t_31 = {$pac2}.t_31
let t_h1 = {$pac2}.t_h1
let t_h2 = {$pac4}.t_h2
let fr = real(frequency)
let ugf = vector(5)*0 - 1
let pmv = vector(5)*0 - 1000
let j = 0
foreach lp t_0 t_16 t_31 t_h1 t_h2
  let tm = mag($lp)
  let tp = 180/pi*cph($lp)
  let k = 0
  let kc = -1
  while k < length(tm) - 1
    if kc < 0 & tm[k] >= 1 & tm[k+1] < 1
      let kc = k
    end
    let k = k + 1
  end
  if kc >= 0 & tm[0] > 1
    let a = ln(tm[kc]) / (ln(tm[kc]) - ln(tm[kc+1]))
    let ugf[j] = exp(ln(fr[kc]) + a*(ln(fr[kc+1]) - ln(fr[kc])))
    let pmv[j] = 180 + tp[kc] + a*(tp[kc+1] - tp[kc])
  else
    echo "Error: loop $lp has no unity-gain crossing between 0.1 Hz and 1 GHz"
    let nerr = nerr + 1
  end
  let j = j + 1
end

* AZ loop at M = 0 and hold loop at 0.10 V, for the datasheet's plot
let az_m0_db = db(t_0)
let az_m0_deg = 180/pi*cph(t_0)
let hold_db = db(t_h1)
let hold_deg = 180/pi*cph(t_h1)
set wr_singlescale
set wr_vecnames
wrdata loop.dat az_m0_db az_m0_deg hold_db hold_deg

if ugf[0] > 0
  let pm_az_m0_deg = pmv[0]
  print pm_az_m0_deg
end
if ugf[1] > 0
  let pm_az_m16_deg = pmv[1]
  print pm_az_m16_deg
end
if ugf[2] > 0
  let pm_az_m31_deg = pmv[2]
  print pm_az_m31_deg
end
if ugf[3] > 0 & ugf[4] > 0
  let pm_hold_deg = pmv[3]
  if pmv[4] < pmv[3]
    let pm_hold_deg = pmv[4]
  end
  print pm_hold_deg
end
if nerr = 0
  let pm_deg = vecmin(pmv)
  let gbw_mhz = vecmin(ugf)/1e6
  print pm_deg
  print gbw_mhz
else
  echo "Error: pm_deg and gbw_mhz not measured (a loop has no crossing)"
end

* Open-loop DC gain at 0.1 Hz
let a0v = vector(3)
let a0v[0] = {$pac1}.a0_1[0]
let a0v[1] = {$pac3}.a0_2[0]
let a0v[2] = a0_3[0]
if a0v[0] > 1 & a0v[1] > 1 & a0v[2] > 1
  let a0_db_010 = 20*log10(a0v[0])
  let a0_db_0225 = 20*log10(a0v[1])
  let a0_db_035 = 20*log10(a0v[2])
  print a0_db_010
  print a0_db_0225
  print a0_db_035
else
  echo "Error: open-loop gain below 1 at an output level: the operating point is wrong"
end

* Operating-point check
let opc = vector(5)
let opc[0] = {$pop1}.opc_0
let opc[1] = {$pop1}.opc_16
let opc[2] = {$pop1}.opc_31
let opc[3] = {$pop1}.opc_h1
let opc[4] = {$pop2}.opc_h2
let op_check_mv = 1000*vecmax(opc)
print op_check_mv
.endc
.end
