GEMSA loop bench: the buffer's loop gain in its auto-zero and hold loops with their real loads, and its open-loop DC gain at three output levels.
*
* Figures (printed as "name = number"):
*   pm_az_deg    phase margin of the auto-zero loop (OUT -> AZ T-switch -> TOP = INN; the bottom
*                plates on the buses, code 16 in the LSBs)
*   pm_hold_deg  phase margin of the hold loop, worse of OUT = 0.10 V and OUT = 0.35 V (OUT -> SO
*                switches -> bottom plates -> 8 pF -> TOP = INN; TOP's parasitics to ground)
*   pm_deg       worse of pm_az_deg and pm_hold_deg (row phase_margin)
*   gbw_mhz      lowest unity-loop-gain frequency of those three loops, MHz
*   a0_db_010, a0_db_0225, a0_db_035   open-loop DC gain (at 0.1 Hz) at OUT = 0.10, 0.225, 0.35 V (R5)
*   op_check_mv  worst |V(OUT) - expected| over the hold loop's two operating points and the
*                auto-zero loop's (expected: VCM); it includes the buffer's own offset (a few
*                0.1 mV), which auto-zero removes in use (R8)
*
* Method. Each loop is broken at the buffer's INN pin by Middlebrook's double injection: a 0 V
* source in series (voltage injection) and a current source into the pin side (current
* injection), two AC runs, T from 1/(1+T) = 1/(1+Tv) + 1/(1+Ti). The loop stays closed for the
* operating point and every load stays in place. PM = 180 deg + phase(T) where |T| first falls
* through 1, interpolated in log f.
* The hold loop has no DC path of its own: a bench-only DC source Vq (the charge the array holds)
* and a bench-only 1 Gohm from OUT to TOP set its operating point, OUT = VREFL + Vq (R8). 1 Gohm,
* not the plan's 1 Tohm: TOP's fA-to-pA leakage (the open AZ switch) through 1 Tohm moved OUT by
* ~5 mV at tt and would move it by volts at fast_hot; through 1 Gohm by < 1 mV, and the corner it
* makes with the 8 pF array (20 Hz) lies five decades below the crossover.
* The open-loop gain uses a third copy of the buffer with the usual bench-only huge-L DC feedback
* (through a DC source that sets OUT) and huge-C AC drive at INN.
*
* Loads: the project's gemsa_array (string and 8 pF of caps) and gemsa_lsbsw (bus, output and AZ
* switches with their control inverters; controls through 1 kohm from DVDD or VSS). The tap
* selector is a bench-only 5 kohm (its Ron budget) from taps 17 and 16 to Bus A and Bus B. TOP
* carries 0.3 pF of estimated wire load (the pair's gate and the switch junctions are in the
* devices). OUT carries 2 pF. Each copy has its own gemsa_bias, fed by a bench-only 1 uA source on
* AVDD that stops when the pin opens, and its own VREFL and VREFH feeds through 50 ohm.

.param vdd=1.2 dvdd=1.2 vrefl=0.10 vrefh=0.35
.param ibias=1u vq=0 vsh=0

.include ../circuit/gemsa_buf.sp
.include ../circuit/gemsa_bias.sp
.include ../circuit/gemsa_array.sp
.include ../circuit/gemsa_lsbsw.sp

* --- supplies and controls (active: PD low, PDB high at AVDD levels) ---
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VPD PD 0 0
VPDB PDB 0 {vdd}

* ======== auto-zero loop (code 16 in the LSBs: C4 on Bus A, the rest on Bus B) ========
VRLA RLA 0 {vrefl}
RRLA RLA VCMA 50
VRHA RHA 0 {vrefh}
RRHA RHA VRHA 50
* bench-only IBIAS source: 1 uA on AVDD that stops when the pin opens
BIBA AVDD IBA I = {ibias}*tanh(max(V(AVDD,IBA),0)/0.05)
XBA IBA VBPA VBNA PD PDB AVDD 0 gemsa_bias
XUA VCMA INNA OUTA VBPA VBNA PD PDB AVDD 0 gemsa_buf
* loop break at INN (bench-only): series voltage injection, shunt current injection
VIA INNA TOPA dc 0 ac 1
IIA 0 INNA dc 0 ac 0
* the unit array; VREFL (the pin, after its 50 ohm source) is also the buffer's VCM
XARA VCMA VRHA T1A T2A T3A T4A T5A T6A T7A T8A T9A T10A T11A T12A T13A T14A T15A T16A T17A T18A
+ T19A T20A T21A T22A T23A T24A T25A T26A T27A T28A T29A T30A T31A TOPA BTA B0A B1A B2A B3A B4A
+ 0 gemsa_array
* bench-only tap-selector stand-in: 5 kohm (its Ron budget) from taps 17 and 16 to the buses
RTAA T17A BUSAA 5k
RTBA T16A BUSBA 5k
XSWA BUSAA BUSBA OUTA TOPA VCMA BTA B0A B1A B2A B3A B4A SA0A SA1A SA2A SA3A SA4A SBTA SB0A SB1A
+ SB2A SB3A SB4A SOTA SO0A SO1A SO2A SO3A SO4A AZA DVDD 0 gemsa_lsbsw
* controls from the sequencer's drivers: 1 kohm from DVDD or VSS (bench elements)
RSA0A 0 SA0A 1k
RSA1A 0 SA1A 1k
RSA2A 0 SA2A 1k
RSA3A 0 SA3A 1k
RSA4A DVDD SA4A 1k
RSBTA DVDD SBTA 1k
RSB0A DVDD SB0A 1k
RSB1A DVDD SB1A 1k
RSB2A DVDD SB2A 1k
RSB3A DVDD SB3A 1k
RSB4A 0 SB4A 1k
RSOTA 0 SOTA 1k
RSO0A 0 SO0A 1k
RSO1A 0 SO1A 1k
RSO2A 0 SO2A 1k
RSO3A 0 SO3A 1k
RSO4A 0 SO4A 1k
RAZA DVDD AZA 1k
* estimated wire load on TOP (bench element)
CWA TOPA 0 0.3p
* load
CLA OUTA 0 2p

* ======== hold loop (every bottom plate on OUT, AZ open) ========
VRLH RLH 0 {vrefl}
RRLH RLH VCMH 50
VRHH RHH 0 {vrefh}
RRHH RHH VRHH 50
* bench-only IBIAS source: 1 uA on AVDD that stops when the pin opens
BIBH AVDD IBH I = {ibias}*tanh(max(V(AVDD,IBH),0)/0.05)
XBH IBH VBPH VBNH PD PDB AVDD 0 gemsa_bias
XUH VCMH INNH OUTH VBPH VBNH PD PDB AVDD 0 gemsa_buf
* loop break at INN (bench-only): series voltage injection, shunt current injection
VIH INNH TOPH dc 0 ac 1
IIH 0 INNH dc 0 ac 0
* the unit array; VREFL (the pin, after its 50 ohm source) is also the buffer's VCM
XARH VCMH VRHH T1H T2H T3H T4H T5H T6H T7H T8H T9H T10H T11H T12H T13H T14H T15H T16H T17H T18H
+ T19H T20H T21H T22H T23H T24H T25H T26H T27H T28H T29H T30H T31H TOPH BTH B0H B1H B2H B3H B4H
+ 0 gemsa_array
* bench-only tap-selector stand-in: 5 kohm (its Ron budget) from taps 17 and 16 to the buses
RTAH T17H BUSAH 5k
RTBH T16H BUSBH 5k
XSWH BUSAH BUSBH OUTH TOPH VCMH BTH B0H B1H B2H B3H B4H SA0H SA1H SA2H SA3H SA4H SBTH SB0H SB1H
+ SB2H SB3H SB4H SOTH SO0H SO1H SO2H SO3H SO4H AZH DVDD 0 gemsa_lsbsw
* controls from the sequencer's drivers: 1 kohm from DVDD or VSS (bench elements)
RSA0H 0 SA0H 1k
RSA1H 0 SA1H 1k
RSA2H 0 SA2H 1k
RSA3H 0 SA3H 1k
RSA4H 0 SA4H 1k
RSBTH 0 SBTH 1k
RSB0H 0 SB0H 1k
RSB1H 0 SB1H 1k
RSB2H 0 SB2H 1k
RSB3H 0 SB3H 1k
RSB4H 0 SB4H 1k
RSOTH DVDD SOTH 1k
RSO0H DVDD SO0H 1k
RSO1H DVDD SO1H 1k
RSO2H DVDD SO2H 1k
RSO3H DVDD SO3H 1k
RSO4H DVDD SO4H 1k
RAZH 0 AZH 1k
* estimated wire load on TOP (bench element)
CWH TOPH 0 0.3p
* bench-only DC path for .op/.ac (R8): Vq stands for the array's charge, 1 Gohm to TOP (see above)
VQH OUTH OQH dc {vq}
RQH OQH TOPH 1G
* load
CLH OUTH 0 2p

* ======== open-loop gain ========
VRLO RLO 0 {vrefl}
RRLO RLO VCMO 50
* bench-only IBIAS source: 1 uA on AVDD that stops when the pin opens
BIBO AVDD IBO I = {ibias}*tanh(max(V(AVDD,IBO),0)/0.05)
XBO IBO VBPO VBNO PD PDB AVDD 0 gemsa_bias
XUO VCMO INNO OUTO VBPO VBNO PD PDB AVDD 0 gemsa_buf
* bench-only: Vsh sets OUT = VREFL + Vsh; huge L closes the loop at DC only, huge C drives INN in AC
VSHO OUTO FBO dc {vsh}
LBO FBO INNO 1e9
CBO INNO ACO 1
VACO ACO 0 dc 0 ac 1
CLO OUTO 0 2p

.control
set num_threads=1
let nerr = 0

* ---- state 1: hold at OUT = 0.10 V, open loop at OUT = 0.10 V ----
op
set pop1 = $curplot
let opchk0 = abs(v(outa) - v(vcma))
let opchk1 = abs(v(outh) - v(vcmh))
ac dec 20 0.1 1g
set pac1 = $curplot
let tv_az = -v(topa)/v(inna)
let tv_h1 = -v(toph)/v(innh)
let a0_1 = mag(v(outo)/v(inno))
alter via ac = 0
alter iia ac = 1
alter vih ac = 0
alter iih ac = 1
ac dec 20 0.1 1g
set pac2 = $curplot
let t_az = 1/(1/(1+{$pac1}.tv_az) + 1/(1+i(via)/(1-i(via)))) - 1
let t_h1 = 1/(1/(1+{$pac1}.tv_h1) + 1/(1+i(vih)/(1-i(vih)))) - 1

* ---- state 2: hold at OUT = 0.35 V, open loop at OUT = 0.225 V ----
alter vqh dc = 0.25
alter vsho dc = 0.125
alter via ac = 1
alter iia ac = 0
alter vih ac = 1
alter iih ac = 0
op
set pop2 = $curplot
let opchk2 = abs(v(outh) - v(vcmh) - 0.25)
ac dec 20 0.1 1g
set pac3 = $curplot
let tv_h2 = -v(toph)/v(innh)
let a0_2 = mag(v(outo)/v(inno))
alter via ac = 0
alter iia ac = 1
alter vih ac = 0
alter iih ac = 1
ac dec 20 0.1 1g
set pac4 = $curplot
let t_h2 = 1/(1/(1+{$pac3}.tv_h2) + 1/(1+i(vih)/(1-i(vih)))) - 1

* ---- state 3: open loop at OUT = 0.35 V ----
alter vsho dc = 0.25
ac dec 20 0.1 1g
let a0_3 = mag(v(outo)/v(inno))

* ---- crossings: first fall of |T| through 1, interpolated in log f; PM = 180 + phase there ----
let t_az = {$pac2}.t_az
let t_h1 = {$pac2}.t_h1
let t_h2 = {$pac4}.t_h2
let fr = real(frequency)
let ugf = vector(3)*0 - 1
let pmv = vector(3)*0 - 1000
let j = 0
foreach lp t_az t_h1 t_h2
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

if ugf[0] > 0
  let pm_az_deg = pmv[0]
  print pm_az_deg
end
if ugf[1] > 0 & ugf[2] > 0
  let pm_hold_deg = pmv[1]
  if pmv[2] < pmv[1]
    let pm_hold_deg = pmv[2]
  end
  print pm_hold_deg
end
if ugf[0] > 0 & ugf[1] > 0 & ugf[2] > 0
  let pm_deg = vecmin(pmv)
  let gbw_mhz = vecmin(ugf)/1e6
  print pm_deg
  print gbw_mhz
else
  echo "Error: pm_deg and gbw_mhz not measured (a loop has no crossing)"
end

* ---- open-loop DC gain (first point, 0.1 Hz) ----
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

* ---- operating-point check (R8): hold loop at both levels, and the auto-zero loop at VCM ----
let opc = vector(3)
let opc[0] = {$pop1}.opchk0
let opc[1] = {$pop1}.opchk1
let opc[2] = {$pop2}.opchk2
let op_check_mv = 1000*vecmax(opc)
print op_check_mv
.endc
.end
