GEMSA noise bench: output noise at code 512 as the sum of the charge frozen at auto-zero and the hold loop's own noise.
* An estimate from .noise, labelled as one: ngspice has no periodic noise analysis and its devices are silent in
* transient. Two copies of the circuit, each held by DC levels on its controls in one phase:
*   AZ     the leaf blocks of gemsa_dac, wired as there with the plates brought out, in the auto-zero phase at code
*          512: SEL16, all SB and SBT, AZ closed. The charge that the array freezes when AZ opens, taken as the
*          voltage V(TOP) - sum(Ci V(Bi))/Ctot and integrated over all frequencies (1 Hz to 100 GHz), holds the
*          kT/C of the switches and string on both plates and the buffer's own noise (review finding R2). The plan
*          named v(TOP, BUSB), which also counts the bus switches' own thermal noise, unfiltered, up to 100 GHz.
*   hold   the same leaf blocks, wired as in gemsa_dac with TOP brought out, in hold: SEL16, all SO and SOT closed.
*          The hold loop's only feedback is through Ctot, so for .op and .noise a bench-only, noiseless 1 Gohm joins
*          TOP to OUT through a source equal to the charge held on the array (BUSB - VCM), and the bench checks
*          that OUT at the operating point equals BUSB, the transient hold value at code 512 (review finding R8).
*          Its noise at OUT is integrated from 10 Hz to 100 MHz.
* Figures: vn_frozen_uv, vn_hold_uv, vn_uv (root-sum-square), op_check_mv. Row noise, at 85 C.
.include ../circuit/gemsa_dac.sp

.param vdd=1.2 dvdd=1.2 vrefl=0.10 vrefh=0.35 ibias=1u
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}
VREFH vrefh_src 0 {vrefh}
RREFH vrefh_src vrefh 50
VREFL vrefl_src 0 dc {vrefl} ac 1
RREFL vrefl_src vrefl 50
* IBIAS for each copy: a 1 uA source on AVDD that stops when the pin opens (bench-only).
BIBIASA avdd ibias_a I = {ibias}*tanh(V(avdd,ibias_a)/0.05)
BIBIASH avdd ibias_h I = {ibias}*tanh(V(avdd,ibias_h)/0.05)
* Each source's output resistance, as in benches/fixture.sp.
RIBIASA avdd ibias_a 100meg
RIBIASH avdd ibias_h 100meg

* --- auto-zero phase, code 512 (M = 16, L = 0: every bottom plate on BUSB): the blocks of gemsa_dac with their
* plates as bench nodes (same wire-load estimates), so that the frozen charge can be formed ---
xarra vrefl vrefh t1a t2a t3a t4a t5a t6a t7a t8a t9a t10a t11a t12a t13a t14a t15a t16a
+ t17a t18a t19a t20a t21a t22a t23a t24a t25a t26a t27a t28a t29a t30a t31a
+ top_a bta b0a b1a b2a b3a b4a 0 gemsa_array
xtapa vrefl t1a t2a t3a t4a t5a t6a t7a t8a t9a t10a t11a t12a t13a t14a t15a t16a
+ t17a t18a t19a t20a t21a t22a t23a t24a t25a t26a t27a t28a t29a t30a t31a vrefh
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ dvdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ busa_a busb_a dvdd 0 gemsa_tapsel
xswa busa_a busb_a out_a top_a vrefl bta b0a b1a b2a b3a b4a
+ 0 0 0 0 0 dvdd dvdd dvdd dvdd dvdd dvdd 0 0 0 0 0 0 dvdd dvdd 0 gemsa_lsbsw
xbufa vrefl top_a out_a vbp_a vbn_a pda_a pdba_a avdd 0 gemsa_buf
xbiasa ibias_a vbp_a vbn_a pda_a pdba_a avdd 0 gemsa_bias
xpdlsa 0 pda_a pdba_a avdd dvdd 0 gemsa_pdls
Cwa_busa busa_a 0 40f
Cwa_busb busb_a 0 40f
Cwa_top top_a 0 15f
Cwa_out out_a 0 30f
CLA out_a 0 2p
* The charge that AZ's opening freezes on the array, as a voltage: Q / Ctot = V(TOP) - sum(Ci V(Bi)) / Ctot, with the
* unit weights of gemsa_array (Cterm, C0 = 1; C1 = 2; C2 = 4; C3 = 8; C4 = 16). Bench-only and noiseless; .noise
* carries each device's noise through it.
Bfrozen frozen 0 V = V(top_a) - (V(bta) + V(b0a) + 2*V(b1a) + 4*V(b2a) + 8*V(b3a) + 16*V(b4a)) / 32
RFROZEN frozen 0 1meg

* --- hold phase, code 512: the blocks of gemsa_dac with TOP as a bench node (same wire-load estimates) ---
xarr vrefl vrefh t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ top_h bt b0 b1 b2 b3 b4 0 gemsa_array
xtap vrefl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vrefh
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ dvdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ busa_h busb_h dvdd 0 gemsa_tapsel
xsw busa_h busb_h out_h top_h vrefl bt b0 b1 b2 b3 b4
+ 0 0 0 0 0 0 0 0 0 0 0 dvdd dvdd dvdd dvdd dvdd dvdd 0 dvdd 0 gemsa_lsbsw
xbuf vrefl top_h out_h vbp_h vbn_h pda_h pdba_h avdd 0 gemsa_buf
xbias ibias_h vbp_h vbn_h pda_h pdba_h avdd 0 gemsa_bias
xpdls 0 pda_h pdba_h avdd dvdd 0 gemsa_pdls
Cw_busa busa_h 0 40f
Cw_busb busb_h 0 40f
Cw_top top_h 0 15f
Cw_out out_h 0 30f
CLH out_h 0 2p
* Bench-only DC path for the hold loop (R8): noiseless 1 Gohm from TOP to OUT less the held charge's voltage.
* 1 Gohm, not the plan's 1 Tohm: TOP's leakage (pA at fast_hot) through 1 Tohm would move the operating point by
* volts; with the 8 pF array it makes a 20 Hz corner, well below the loop's crossover.
Bheld held 0 V = V(out_h) - V(busb_h) + V(vrefl)
Rdc top_h held 1G noisy=0

.control
op
let op_check_mv = (v(out_h) - v(busb_h)) * 1000
print op_check_mv
* OUT - BUSB at the operating point is the buffer's raw offset (no auto-zero in .op), a few mV at most; a hold loop
* that is not in its hold state sits 100 mV or more away.
if abs(op_check_mv) > 20
  echo "Error: the hold loop's operating point is not the hold state (OUT - BUSB above 20 mV)"
end
* Auto-zero loop: all frequencies that matter to the frozen charge.
noise v(frozen) VREFL dec 20 1 100g
let vn_frozen_uv = onoise_total * 1e6
print vn_frozen_uv
* A vector lives in its analysis's plot: carry the figure to the next one as a variable.
set vn_frozen = "$&vn_frozen_uv"
* Hold loop: the output's own noise, 10 Hz to 100 MHz.
noise v(out_h) VREFL dec 20 10 100meg
let vn_hold_uv = onoise_total * 1e6
let vn_uv = sqrt($vn_frozen^2 + vn_hold_uv^2)
print vn_hold_uv
print vn_uv
.endc
.end
