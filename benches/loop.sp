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

* One loop at a time, chosen by kind (0 auto-zero at MSB code msb_az, 1 hold at M = 16, 2 the open loop), each run
* after alterparam and reset: the loops share no node, and one at a time solves a fifth of the matrix.
.param kind=0 msb_az=0 upper_az=0
.if (kind == 0)
* Auto-zero loop, broken at INN
XAZ INNA TOPA OUTA AVDD DVDD 0 dacloop msb={msb_az} upper={upper_az} hold=0
VIA INNA TOPA dc 0 ac 1
IIA 0 INNA dc 0 ac 0
.elseif (kind == 1)
* Hold loop, broken at INN; Vq for the array's charge through 1 Gohm to TOP, a bench-only DC path
XH INNH TOPH OUTH AVDD DVDD 0 dacloop msb=16 upper=0 hold=1
VIH INNH TOPH dc 0 ac 1
IIH 0 INNH dc 0 ac 0
VQH OUTH OQH dc {vq}
RQH OQH TOPH 1G
.else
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
.endif

.control
set num_threads=1
let nerr = 0

* Auto-zero loops at M = 0, 16 and 31, OUT at VREFL: voltage then current injection
op
set pop_0 = $curplot
let opc = abs(v(outa) - v(xaz.vrefl))
ac dec 20 0.1 1g
let tv = -v(topa)/v(inna)
set pv_0 = $curplot
alter via ac = 0
alter iia ac = 1
ac dec 20 0.1 1g
let t_0 = 1/(1/(1+{$pv_0}.tv) + 1/(1+i(via)/(1-i(via)))) - 1
set pt_0 = $curplot

alterparam msb_az=16
reset
op
set pop_16 = $curplot
let opc = abs(v(outa) - v(xaz.vrefl))
ac dec 20 0.1 1g
let tv = -v(topa)/v(inna)
set pv_16 = $curplot
alter via ac = 0
alter iia ac = 1
ac dec 20 0.1 1g
let t_16 = 1/(1/(1+{$pv_16}.tv) + 1/(1+i(via)/(1-i(via)))) - 1
set pt_16 = $curplot

alterparam msb_az=31
alterparam upper_az=1
reset
op
set pop_31 = $curplot
let opc = abs(v(outa) - v(xaz.vrefl))
ac dec 20 0.1 1g
let tv = -v(topa)/v(inna)
set pv_31 = $curplot
alter via ac = 0
alter iia ac = 1
ac dec 20 0.1 1g
let t_31 = 1/(1/(1+{$pv_31}.tv) + 1/(1+i(via)/(1-i(via)))) - 1
set pt_31 = $curplot

* Hold loop at OUT = 0.10 V, then at 0.35 V
alterparam kind=1
reset
op
set pop_h1 = $curplot
let opc = abs(v(outh) - v(xh.vrefl))
ac dec 20 0.1 1g
let tv = -v(toph)/v(innh)
set pv_h1 = $curplot
alter vih ac = 0
alter iih ac = 1
ac dec 20 0.1 1g
let t_h1 = 1/(1/(1+{$pv_h1}.tv) + 1/(1+i(vih)/(1-i(vih)))) - 1
set pt_h1 = $curplot
alter vqh dc = 0.25
alter vih ac = 1
alter iih ac = 0
op
set pop_h2 = $curplot
let opc = abs(v(outh) - v(xh.vrefl) - 0.25)
ac dec 20 0.1 1g
let tv = -v(toph)/v(innh)
set pv_h2 = $curplot
alter vih ac = 0
alter iih ac = 1
ac dec 20 0.1 1g
let t_h2 = 1/(1/(1+{$pv_h2}.tv) + 1/(1+i(vih)/(1-i(vih)))) - 1
set pt_h2 = $curplot

* Open loop at OUT = 0.10, 0.225 and 0.35 V
alterparam kind=2
reset
ac dec 20 0.1 1g
let a0 = mag(v(outo)/v(inno))
set pa_1 = $curplot
alter vsho dc = 0.125
ac dec 20 0.1 1g
let a0 = mag(v(outo)/v(inno))
set pa_2 = $curplot
alter vsho dc = 0.25
ac dec 20 0.1 1g
let a0 = mag(v(outo)/v(inno))
set pa_3 = $curplot

* Unity-gain crossings and phase margins
let t_0 = {$pt_0}.t_0
let t_16 = {$pt_16}.t_16
let t_31 = {$pt_31}.t_31
let t_h1 = {$pt_h1}.t_h1
let t_h2 = {$pt_h2}.t_h2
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
let a0v[0] = {$pa_1}.a0[0]
let a0v[1] = {$pa_2}.a0[0]
let a0v[2] = {$pa_3}.a0[0]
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
let opc[0] = {$pop_0}.opc
let opc[1] = {$pop_16}.opc
let opc[2] = {$pop_31}.opc
let opc[3] = {$pop_h1}.opc
let opc[4] = {$pop_h2}.opc
let op_check_mv = 1000*vecmax(opc)
print op_check_mv
.endc
.end
