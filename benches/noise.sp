GEMSA noise bench: output noise as the sum of the charge frozen at auto-zero, at its worst code, and the hold loop's own noise.
* An estimate from .noise, labelled as one: ngspice has no periodic noise analysis and its devices are silent in
* transient. Copies of gemsa_dac's leaf blocks, wired as there with the plates and TOP brought out and with its
* wire-load estimates, each held in one phase by DC levels on its controls (1 kohm from DVDD or VSS):
*   AZ     the auto-zero phase at M = 0, 16 and 31 (subcircuit azphase), the plates as at codes 0, 512 and 1023. The
*          charge that the array freezes when AZ opens, taken as the voltage V(TOP) - sum(Ci V(Bi))/Ctot and
*          integrated over all frequencies (1 Hz to 100 GHz), holds the kT/C of the switches and string on both
*          plates and the buffer's own noise (review finding R2). The tap path's impedance and the AZ loop's margin
*          both change with M, so each code is integrated and the largest is taken. The plan named v(TOP, BUSB),
*          which also counts the bus switches' own thermal noise, unfiltered, up to 100 GHz.
*   hold   hold at code 512 (subcircuit holdphase): SEL16, all SO and SOT closed. The hold loop's only feedback is
*          through Ctot, so for .op and .noise a bench-only, noiseless 1 Gohm joins TOP to OUT through a source equal
*          to the charge held on the array (BUSB - VCM), and the bench checks that OUT at the operating point equals
*          BUSB, the transient hold value at code 512 (review finding R8). Its noise at OUT is integrated from 10 Hz
*          to 100 MHz.
* Figures: vn_frozen_m0_uv, vn_frozen_m16_uv, vn_frozen_m31_uv, vn_frozen_uv (the largest), vn_hold_uv, vn_uv
* (root-sum-square of vn_frozen_uv and vn_hold_uv), op_check_mv. Row noise, at 85 C.

.param vdd=1.2 dvdd=1.2 vrefl=0.10 vrefh=0.35 ibias=1u

.include ../circuit/gemsa_pdls.sp
.include ../circuit/gemsa_bias.sp
.include ../circuit/gemsa_buf.sp
.include ../circuit/gemsa_array.sp
.include ../circuit/gemsa_tapsel.sp
.include ../circuit/gemsa_lsbsw.sp

* One control from the sequencer's driver: DVDD or VSS through 1 kohm (bench-only)
.subckt drive IN VSS params: on=0
VD D VSS {on*dvdd}
RD D IN 1k
.ends drive

* Auto-zero phase at M = m, data plates on Bus A (upper = 1) or Bus B (upper = 0). FROZEN is the charge that AZ's
* opening freezes on the array, as a voltage: Q / Ctot = V(TOP) - sum(Ci V(Bi)) / Ctot with the unit weights of
* gemsa_array (Cterm, C0 = 1; C1 = 2; C2 = 4; C3 = 8; C4 = 16). Bench-only and noiseless; .noise carries each
* device's noise through it.
.subckt azphase FROZEN RL RH AVDD DVDD VSS params: m=16 upper=0

* references through 50 ohm, from the bench's sources
RRL RL VREFL 50
RRH RH VREFH 50

* IBIAS source as in benches/fixture.sp
BIB AVDD IBIAS I = {ibias}*tanh(V(AVDD,IBIAS)/0.05)
RIB AVDD IBIAS 100meg

XPDLS VSS PDA PDBA AVDD DVDD VSS gemsa_pdls
XBIAS IBIAS VBP VBN PDA PDBA AVDD VSS gemsa_bias
XBUF VREFL TOP OUT VBP VBN PDA PDBA AVDD VSS gemsa_buf

XARRAY VREFL VREFH T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22
+ T23 T24 T25 T26 T27 T28 T29 T30 T31 TOP BT B0 B1 B2 B3 B4 VSS gemsa_array

XTAPSEL VREFL T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23
+ T24 T25 T26 T27 T28 T29 T30 T31 VREFH SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10
+ SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26
+ SEL27 SEL28 SEL29 SEL30 SEL31 BUSA BUSB DVDD VSS gemsa_tapsel

XLSBSW BUSA BUSB OUT TOP VREFL BT B0 B1 B2 B3 B4 SA0 SA1 SA2 SA3 SA4 SBT SB0 SB1 SB2 SB3 SB4 SOT
+ SO0 SO1 SO2 SO3 SO4 AZ DVDD VSS gemsa_lsbsw

XSEL0 SEL0 VSS drive on={m==0}
XSEL1 SEL1 VSS drive on={m==1}
XSEL2 SEL2 VSS drive on={m==2}
XSEL3 SEL3 VSS drive on={m==3}
XSEL4 SEL4 VSS drive on={m==4}
XSEL5 SEL5 VSS drive on={m==5}
XSEL6 SEL6 VSS drive on={m==6}
XSEL7 SEL7 VSS drive on={m==7}
XSEL8 SEL8 VSS drive on={m==8}
XSEL9 SEL9 VSS drive on={m==9}
XSEL10 SEL10 VSS drive on={m==10}
XSEL11 SEL11 VSS drive on={m==11}
XSEL12 SEL12 VSS drive on={m==12}
XSEL13 SEL13 VSS drive on={m==13}
XSEL14 SEL14 VSS drive on={m==14}
XSEL15 SEL15 VSS drive on={m==15}
XSEL16 SEL16 VSS drive on={m==16}
XSEL17 SEL17 VSS drive on={m==17}
XSEL18 SEL18 VSS drive on={m==18}
XSEL19 SEL19 VSS drive on={m==19}
XSEL20 SEL20 VSS drive on={m==20}
XSEL21 SEL21 VSS drive on={m==21}
XSEL22 SEL22 VSS drive on={m==22}
XSEL23 SEL23 VSS drive on={m==23}
XSEL24 SEL24 VSS drive on={m==24}
XSEL25 SEL25 VSS drive on={m==25}
XSEL26 SEL26 VSS drive on={m==26}
XSEL27 SEL27 VSS drive on={m==27}
XSEL28 SEL28 VSS drive on={m==28}
XSEL29 SEL29 VSS drive on={m==29}
XSEL30 SEL30 VSS drive on={m==30}
XSEL31 SEL31 VSS drive on={m==31}

XSA0 SA0 VSS drive on={upper}
XSA1 SA1 VSS drive on={upper}
XSA2 SA2 VSS drive on={upper}
XSA3 SA3 VSS drive on={upper}
XSA4 SA4 VSS drive on={upper}
XSBT SBT VSS drive on=1
XSB0 SB0 VSS drive on={1-upper}
XSB1 SB1 VSS drive on={1-upper}
XSB2 SB2 VSS drive on={1-upper}
XSB3 SB3 VSS drive on={1-upper}
XSB4 SB4 VSS drive on={1-upper}
XSOT SOT VSS drive on=0
XSO0 SO0 VSS drive on=0
XSO1 SO1 VSS drive on=0
XSO2 SO2 VSS drive on=0
XSO3 SO3 VSS drive on=0
XSO4 SO4 VSS drive on=0
XAZ AZ VSS drive on=1

* wire-load estimates of gemsa_dac, outside the array (the extracted array carries the taps' own wiring)
CWBUSA BUSA VSS 40f
CWBUSB BUSB VSS 40f
CWTOP TOP VSS 15f
CWOUT OUT VSS 30f
CWBT BT VSS 10f
CWB0 B0 VSS 10f
CWB1 B1 VSS 10f
CWB2 B2 VSS 10f
CWB3 B3 VSS 10f
CWB4 B4 VSS 10f
CWVBP VBP VSS 10f
CWVBN VBN VSS 10f
CWPDA PDA VSS 20f
CWPDBA PDBA VSS 20f

* pin load
CL OUT VSS 2p

BFROZEN FROZEN VSS V = V(TOP) - (V(BT) + V(B0) + 2*V(B1) + 4*V(B2) + 8*V(B3) + 16*V(B4)) / 32
RFROZEN FROZEN VSS 1meg
.ends azphase

* Hold at M = m, every plate on OUT, AZ open. The bench-only DC path (R8): a noiseless 1 Gohm from TOP to OUT less
* the held charge's voltage. 1 Gohm, not the plan's 1 Tohm: TOP's leakage (pA at fast_hot) through 1 Tohm would
* move the operating point by volts; with the 8 pF array it makes a 20 Hz corner, well below the loop's crossover.
.subckt holdphase OUT BUSB VREFL RL RH AVDD DVDD VSS params: m=16

* references through 50 ohm, from the bench's sources
RRL RL VREFL 50
RRH RH VREFH 50

* IBIAS source as in benches/fixture.sp
BIB AVDD IBIAS I = {ibias}*tanh(V(AVDD,IBIAS)/0.05)
RIB AVDD IBIAS 100meg

XPDLS VSS PDA PDBA AVDD DVDD VSS gemsa_pdls
XBIAS IBIAS VBP VBN PDA PDBA AVDD VSS gemsa_bias
XBUF VREFL TOP OUT VBP VBN PDA PDBA AVDD VSS gemsa_buf

XARRAY VREFL VREFH T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22
+ T23 T24 T25 T26 T27 T28 T29 T30 T31 TOP BT B0 B1 B2 B3 B4 VSS gemsa_array

XTAPSEL VREFL T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23
+ T24 T25 T26 T27 T28 T29 T30 T31 VREFH SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10
+ SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26
+ SEL27 SEL28 SEL29 SEL30 SEL31 BUSA BUSB DVDD VSS gemsa_tapsel

XLSBSW BUSA BUSB OUT TOP VREFL BT B0 B1 B2 B3 B4 SA0 SA1 SA2 SA3 SA4 SBT SB0 SB1 SB2 SB3 SB4 SOT
+ SO0 SO1 SO2 SO3 SO4 AZ DVDD VSS gemsa_lsbsw

XSEL0 SEL0 VSS drive on={m==0}
XSEL1 SEL1 VSS drive on={m==1}
XSEL2 SEL2 VSS drive on={m==2}
XSEL3 SEL3 VSS drive on={m==3}
XSEL4 SEL4 VSS drive on={m==4}
XSEL5 SEL5 VSS drive on={m==5}
XSEL6 SEL6 VSS drive on={m==6}
XSEL7 SEL7 VSS drive on={m==7}
XSEL8 SEL8 VSS drive on={m==8}
XSEL9 SEL9 VSS drive on={m==9}
XSEL10 SEL10 VSS drive on={m==10}
XSEL11 SEL11 VSS drive on={m==11}
XSEL12 SEL12 VSS drive on={m==12}
XSEL13 SEL13 VSS drive on={m==13}
XSEL14 SEL14 VSS drive on={m==14}
XSEL15 SEL15 VSS drive on={m==15}
XSEL16 SEL16 VSS drive on={m==16}
XSEL17 SEL17 VSS drive on={m==17}
XSEL18 SEL18 VSS drive on={m==18}
XSEL19 SEL19 VSS drive on={m==19}
XSEL20 SEL20 VSS drive on={m==20}
XSEL21 SEL21 VSS drive on={m==21}
XSEL22 SEL22 VSS drive on={m==22}
XSEL23 SEL23 VSS drive on={m==23}
XSEL24 SEL24 VSS drive on={m==24}
XSEL25 SEL25 VSS drive on={m==25}
XSEL26 SEL26 VSS drive on={m==26}
XSEL27 SEL27 VSS drive on={m==27}
XSEL28 SEL28 VSS drive on={m==28}
XSEL29 SEL29 VSS drive on={m==29}
XSEL30 SEL30 VSS drive on={m==30}
XSEL31 SEL31 VSS drive on={m==31}

XSA0 SA0 VSS drive on=0
XSA1 SA1 VSS drive on=0
XSA2 SA2 VSS drive on=0
XSA3 SA3 VSS drive on=0
XSA4 SA4 VSS drive on=0
XSBT SBT VSS drive on=0
XSB0 SB0 VSS drive on=0
XSB1 SB1 VSS drive on=0
XSB2 SB2 VSS drive on=0
XSB3 SB3 VSS drive on=0
XSB4 SB4 VSS drive on=0
XSOT SOT VSS drive on=1
XSO0 SO0 VSS drive on=1
XSO1 SO1 VSS drive on=1
XSO2 SO2 VSS drive on=1
XSO3 SO3 VSS drive on=1
XSO4 SO4 VSS drive on=1
XAZ AZ VSS drive on=0

* wire-load estimates of gemsa_dac, outside the array (the extracted array carries the taps' own wiring)
CWBUSA BUSA VSS 40f
CWBUSB BUSB VSS 40f
CWTOP TOP VSS 15f
CWOUT OUT VSS 30f
CWBT BT VSS 10f
CWB0 B0 VSS 10f
CWB1 B1 VSS 10f
CWB2 B2 VSS 10f
CWB3 B3 VSS 10f
CWB4 B4 VSS 10f
CWVBP VBP VSS 10f
CWVBN VBN VSS 10f
CWPDA PDA VSS 20f
CWPDBA PDBA VSS 20f

* pin load
CL OUT VSS 2p

BHELD HELD VSS V = V(OUT) - V(BUSB) + V(VREFL)
RDC TOP HELD 1G noisy=0
.ends holdphase

VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}

* each copy's references (bench-only sources; the 50 ohm is inside the copy)
VRL0 rl0 0 dc {vrefl} ac 1
VRH0 rh0 0 {vrefh}
VRL16 rl16 0 dc {vrefl} ac 1
VRH16 rh16 0 {vrefh}
VRL31 rl31 0 dc {vrefl} ac 1
VRH31 rh31 0 {vrefh}
VRLH rlh 0 dc {vrefl} ac 1
VRHH rhh 0 {vrefh}

XAZ0 frozen0 rl0 rh0 avdd dvdd 0 azphase m=0 upper=0
XAZ16 frozen16 rl16 rh16 avdd dvdd 0 azphase m=16 upper=0
XAZ31 frozen31 rl31 rh31 avdd dvdd 0 azphase m=31 upper=1
XH out_h busb_h vrefl_h rlh rhh avdd dvdd 0 holdphase m=16

.control
set num_threads=1
op
let op_check_mv = (v(out_h) - v(busb_h)) * 1000
print op_check_mv
* OUT - BUSB at the operating point is the buffer's raw offset (no auto-zero in .op), a few mV at most; a hold loop
* that is not in its hold state sits 100 mV or more away.
if abs(op_check_mv) > 20
  echo "Error: the hold loop's operating point is not the hold state (OUT - BUSB above 20 mV)"
end

* Auto-zero loops: all frequencies that matter to the frozen charge. A vector lives in its analysis's plot: carry
* each figure to the next one as a variable.
noise v(frozen0) VRL0 dec 20 1 100g
let vn_frozen_m0_uv = onoise_total * 1e6
print vn_frozen_m0_uv
set vn_m0 = "$&vn_frozen_m0_uv"
noise v(frozen16) VRL16 dec 20 1 100g
let vn_frozen_m16_uv = onoise_total * 1e6
print vn_frozen_m16_uv
set vn_m16 = "$&vn_frozen_m16_uv"
noise v(frozen31) VRL31 dec 20 1 100g
let vn_frozen_m31_uv = onoise_total * 1e6
print vn_frozen_m31_uv
set vn_m31 = "$&vn_frozen_m31_uv"
let vfr = vector(3)
let vfr[0] = $vn_m0
let vfr[1] = $vn_m16
let vfr[2] = $vn_m31
let vn_frozen_uv = vecmax(vfr)
print vn_frozen_uv
set vn_frozen = "$&vn_frozen_uv"

* Hold loop: the output's own noise, 10 Hz to 100 MHz.
noise v(out_h) VRLH dec 20 10 100meg
let vn_hold_uv = onoise_total * 1e6
let vn_uv = sqrt($vn_frozen^2 + vn_hold_uv^2)
print vn_hold_uv
print vn_uv
.endc
.end
