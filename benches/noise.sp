GEMSA noise bench: charge frozen at auto-zero, at its worst code, and the hold loop's own noise
* An estimate from .noise, since ngspice has no periodic noise analysis and its devices are silent in transient.

.param vdd=1.2 dvdd=1.2 vrefl=0.10 vrefh=0.35 ibias=1u

.include ../circuit/gemsa_pdls.sp
.include ../circuit/gemsa_bias.sp
.include ../circuit/gemsa_buf.sp
.include ../circuit/gemsa_array.sp
.include ../circuit/gemsa_tapsel.sp
.include ../circuit/gemsa_lsbsw.sp

.include dacphase.sp

* The default solver, since .noise fails under the KLU set for every bench
.options sparse

* Auto-zero phase at MSB code msb. V(xd.topsw, top) is the current that AZ brings onto TOP (dacphase's meter).
.subckt azphase RL RH AVDD DVDD VSS params: msb=16 upper=0
XD TOP TOP OUT VREFL BUSB BT B0 B1 B2 B3 B4 RL RH AVDD DVDD VSS dacphase msb={msb} upper={upper} hold=0
.ends azphase

* Hold at MSB code msb, with a bench-only, noiseless 1 Gohm from TOP to OUT less the held charge's voltage
.subckt holdphase OUT BUSB VREFL RL RH AVDD DVDD VSS params: msb=16
XD TOP TOP OUT VREFL BUSB BT B0 B1 B2 B3 B4 RL RH AVDD DVDD VSS dacphase msb={msb} upper=0 hold=1
BHELD HELD VSS V = V(OUT) - V(BUSB) + V(VREFL)
RDC TOP HELD 1G noisy=0
.ends holdphase

VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}

* Ctot in pF at this corner's capacitance per area, as in the droop bench
VCTOT ctot_pf 0 {32*(cap_carea*12.86*12.86 + 40e-18*4*12.86)*1e12}

* One loop at a time, chosen by phase (0 auto-zero at MSB code msb_az, 1 hold), each run after alterparam and
* reset: the copies share no node, and one at a time solves a quarter of the matrix.
.param phase=0 msb_az=0 upper_az=0
.if (phase == 0)
VRL rl 0 dc {vrefl} ac 1
VRH rh 0 {vrefh}
XAZ rl rh avdd dvdd 0 azphase msb={msb_az} upper={upper_az}
.else
VRLH rlh 0 dc {vrefl} ac 1
VRHH rhh 0 {vrefh}
XH out_h busb_h vrefl_h rlh rhh avdd dvdd 0 holdphase msb=16
.endif

.control
set num_threads=1

* Auto-zero loops, 1 Hz to 100 GHz. The current that AZ brings onto TOP, over j 2 pi f Ctot, is the frozen charge
* as an output voltage, and integ sums its square over the sweep (each sweep's spectra are the plot noise1, noise3
* or noise5). A vector lives in its analysis's plot, so each figure goes on as a variable.
op
let ctot = v(ctot_pf) * 1e-12
set ctot = "$&ctot"
noise v(xaz.xd.topsw, xaz.top) VRL dec 20 1 100g
setplot noise1
let frozen = onoise_spectrum / (2 * pi * frequency * $ctot)
let power = integ(frozen * frozen)
let vn_frozen_m0_uv = sqrt(power[length(power) - 1]) * 1e6
print vn_frozen_m0_uv
set vn_m0 = "$&vn_frozen_m0_uv"
alterparam msb_az=16
reset
noise v(xaz.xd.topsw, xaz.top) VRL dec 20 1 100g
setplot noise3
let frozen = onoise_spectrum / (2 * pi * frequency * $ctot)
let power = integ(frozen * frozen)
let vn_frozen_m16_uv = sqrt(power[length(power) - 1]) * 1e6
print vn_frozen_m16_uv
set vn_m16 = "$&vn_frozen_m16_uv"
alterparam msb_az=31
alterparam upper_az=1
reset
noise v(xaz.xd.topsw, xaz.top) VRL dec 20 1 100g
setplot noise5
let frozen = onoise_spectrum / (2 * pi * frequency * $ctot)
let power = integ(frozen * frozen)
let vn_frozen_m31_uv = sqrt(power[length(power) - 1]) * 1e6
print vn_frozen_m31_uv
set vn_m31 = "$&vn_frozen_m31_uv"
let vfr = vector(3)
let vfr[0] = $vn_m0
let vfr[1] = $vn_m16
let vfr[2] = $vn_m31
let vn_frozen_uv = vecmax(vfr)
print vn_frozen_uv
set vn_frozen = "$&vn_frozen_uv"

* Hold loop, 10 Hz to 100 MHz
alterparam phase=1
reset
op
let op_check_mv = (v(out_h) - v(busb_h)) * 1000
print op_check_mv
* OUT - BUSB is the buffer's raw offset, a few mV, in the hold state and 100 mV or more out of it.
if abs(op_check_mv) > 20
  echo "Error: the hold loop's operating point is not the hold state (OUT - BUSB above 20 mV)"
end
noise v(out_h) VRLH dec 20 10 100meg
let vn_hold_uv = onoise_total * 1e6
let vn_uv = sqrt($vn_frozen^2 + vn_hold_uv^2)
print vn_hold_uv
print vn_uv
.endc
.end
