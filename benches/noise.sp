GEMSA noise bench: output noise as the sum of the charge frozen at auto-zero, at its worst code, and the hold loop's own noise.
* An estimate from .noise, labelled as one: ngspice has no periodic noise analysis and its devices are silent in
* transient. Copies of gemsa_dac's leaf blocks (subcircuit dacphase in benches/dacphase.sp), wired as there with the
* plates and TOP brought out and with its wire-load estimates, each held in one phase by DC levels on its controls:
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

.include dacphase.sp

* Auto-zero phase at M = m, data plates on Bus A (upper = 1) or Bus B (upper = 0). FROZEN is the charge that AZ's
* opening freezes on the array, as a voltage: Q / Ctot = V(TOP) - sum(Ci V(Bi)) / Ctot with the unit weights of
* gemsa_array (Cterm, C0 = 1; C1 = 2; C2 = 4; C3 = 8; C4 = 16). Bench-only and noiseless; .noise carries each
* device's noise through it.
.subckt azphase FROZEN RL RH AVDD DVDD VSS params: m=16 upper=0
XD TOP TOP OUT VREFL BUSB BT B0 B1 B2 B3 B4 RL RH AVDD DVDD VSS dacphase m={m} upper={upper} hold=0
BFROZEN FROZEN VSS V = V(TOP) - (V(BT) + V(B0) + 2*V(B1) + 4*V(B2) + 8*V(B3) + 16*V(B4)) / 32
RFROZEN FROZEN VSS 1meg
.ends azphase

* Hold at M = m, every plate on OUT, AZ open. The bench-only DC path (R8): a noiseless 1 Gohm from TOP to OUT less
* the held charge's voltage. 1 Gohm, not the plan's 1 Tohm: TOP's leakage (pA at fast_hot) through 1 Tohm would
* move the operating point by volts; with the 8 pF array it makes a 20 Hz corner, well below the loop's crossover.
.subckt holdphase OUT BUSB VREFL RL RH AVDD DVDD VSS params: m=16
XD TOP TOP OUT VREFL BUSB BT B0 B1 B2 B3 B4 RL RH AVDD DVDD VSS dacphase m={m} upper=0 hold=1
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
