GEMSA model deck: the residue that opening the AZ switch leaves on the held output, one update at code 32 M
.include corner.sp
.include cells.sp

VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}
VPD pd 0 0

* References through the readout's 50 ohm
VRH rh 0 {vrefh}
RRH rh vrefh 50
VRL rl 0 {vrefl}
RRL rl vrefl 50

* IBIAS source as in benches/fixture.sp
BIB avdd ibias I = {ibias}*tanh(V(avdd,ibias)/0.05)
RIB avdd ibias 100meg

* One control as the sequencer drives it: level start, toggled at t1 and back at t2, DVDD levels, 1 ns edges,
* 1 kohm of driver
.subckt control IN VSS params: start=0 t1=1 t2=2
VD D VSS PWL(0 {dvdd*start} {t1} {dvdd*start} {t1+1n} {dvdd*(1-start)} {t2} {dvdd*(1-start)} {t2+1n} {dvdd*start})
RD D IN 1k
.ends control

* Code 32 M (L = 0), the sequencer's phases at 10 MHz: discharge to 0.5 us, gap, auto-zero from 0.6 us,
* AZ opens at 2.1 us, the buses open at 2.2 us, the update edge at 2.3 us, then THOLD of hold
.param msb=16 thold=3u
.param tgap=0.5u taz=0.6u topen=2.1u tbus=2.2u tupd=2.3u
.csparam tend={tupd+thold}
XDAC avdd dvdd 0 vrefh vrefl ibias out pd
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ sa0 sa1 sa2 sa3 sa4 sbt sb0 sb1 sb2 sb3 sb4 sot so0 so1 so2 so3 so4 az gemsa_dac
CL out 0 2p

XSEL0 sel0 0 control start={msb==0}
XSEL1 sel1 0 control start={msb==1}
XSEL2 sel2 0 control start={msb==2}
XSEL3 sel3 0 control start={msb==3}
XSEL4 sel4 0 control start={msb==4}
XSEL5 sel5 0 control start={msb==5}
XSEL6 sel6 0 control start={msb==6}
XSEL7 sel7 0 control start={msb==7}
XSEL8 sel8 0 control start={msb==8}
XSEL9 sel9 0 control start={msb==9}
XSEL10 sel10 0 control start={msb==10}
XSEL11 sel11 0 control start={msb==11}
XSEL12 sel12 0 control start={msb==12}
XSEL13 sel13 0 control start={msb==13}
XSEL14 sel14 0 control start={msb==14}
XSEL15 sel15 0 control start={msb==15}
XSEL16 sel16 0 control start={msb==16}
XSEL17 sel17 0 control start={msb==17}
XSEL18 sel18 0 control start={msb==18}
XSEL19 sel19 0 control start={msb==19}
XSEL20 sel20 0 control start={msb==20}
XSEL21 sel21 0 control start={msb==21}
XSEL22 sel22 0 control start={msb==22}
XSEL23 sel23 0 control start={msb==23}
XSEL24 sel24 0 control start={msb==24}
XSEL25 sel25 0 control start={msb==25}
XSEL26 sel26 0 control start={msb==26}
XSEL27 sel27 0 control start={msb==27}
XSEL28 sel28 0 control start={msb==28}
XSEL29 sel29 0 control start={msb==29}
XSEL30 sel30 0 control start={msb==30}
XSEL31 sel31 0 control start={msb==31}

* Bus A switches stay open at L = 0; Bus B switches close for auto-zero
XSA0 sa0 0 control
XSA1 sa1 0 control
XSA2 sa2 0 control
XSA3 sa3 0 control
XSA4 sa4 0 control
XSBT sbt 0 control t1={taz} t2={tbus}
XSB0 sb0 0 control t1={taz} t2={tbus}
XSB1 sb1 0 control t1={taz} t2={tbus}
XSB2 sb2 0 control t1={taz} t2={tbus}
XSB3 sb3 0 control t1={taz} t2={tbus}
XSB4 sb4 0 control t1={taz} t2={tbus}

* Output switches: closed in discharge, open from the gap, closed again at the update edge
XSOT sot 0 control start=1 t1={tgap} t2={tupd}
XSO0 so0 0 control start=1 t1={tgap} t2={tupd}
XSO1 so1 0 control start=1 t1={tgap} t2={tupd}
XSO2 so2 0 control start=1 t1={tgap} t2={tupd}
XSO3 so3 0 control start=1 t1={tgap} t2={tupd}
XSO4 so4 0 control start=1 t1={tgap} t2={tupd}
XAZ az 0 control start=1 t1={topen}

.control
set num_threads=1
set xtrtol=7
let hold_from = tend - 0.2u
let hold_to = tend - 0.05u
let late_from = tend - 0.35u
tran 5n $&tend 0 20n
meas tran top_az avg v(xdac.top) from=1.95u to=2.09u
meas tran top_open avg v(xdac.top) from=2.15u to=2.195u
meas tran out_hold avg v(out) from=$&hold_from to=$&hold_to
meas tran busb_hold avg v(xdac.busb) from=$&hold_from to=$&hold_to
meas tran out_late avg v(out) from=$&late_from to=$&hold_from
let top_step = top_open - top_az
let residue = out_hold - busb_hold
let drift = out_hold - out_late
print top_step residue drift busb_hold
.endc
.end
