* GEMSA bench fixture, shared by the whole-circuit benches: supplies, references, the bias current, the clock,
* the pin drivers and the 2 pF load around one gemsa_top (instance xdut). The deck that includes it names the
* stimulus: a d_source model "gemsa_stim" reading a vector file that `make` writes from benches/dacmeas.py.
* Every element here is the bench's, not the macro's.
* The decks start their transient with uic, from every node at 0 V with power-down asserted, as at power-up: the
* event-driven operating point of the whole circuit failed every stepping method at 1.08 V with some mismatch draws,
* and ngspice's fallback then repeats, and leaves the digital stimulus unknown. The first microsecond in power-down
* lets the supplies and bias come up before PD is released.

* Defaults for a run by hand; the sign-off tool appends each corner's values, which win.
.param vdd=1.2 dvdd=1.2 vrefl=0.10 vrefh=0.35 ibias=1u

* Supplies. AVDD's current, IBIAS's source included, is the supply row's figure.
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}

* References through 50 ohm, the source impedance of the readout's reference buffers.
VREFH vrefh_src 0 {vrefh}
RREFH vrefh_src vrefh 50
VREFL vrefl_src 0 {vrefl}
RREFL vrefl_src vrefl 50

* IBIAS: a 1 uA source on AVDD that stops when the pin opens (review finding R6). Behavioural, bench-only: it
* carries 1 uA while the pin sits below AVDD and falls to zero as the opened pin rises to AVDD. Its 100 Mohm output
* resistance (about 5 nA more while the pin is in use, none once it is open) gives the opened pin a DC path: without
* it the whole circuit's operating point in power-down failed at 1.08 V with some mismatch draws.
BIBIAS avdd ibias I = {ibias}*tanh(V(avdd,ibias)/0.05)
RIBIAS avdd ibias 100meg

* The 10 MHz clock: 2 ns edges through 100 ohm.
VCLK clk_src 0 PULSE(0 {dvdd} 0 2n 2n 48n 100n)
RCLK clk_src clk 100

* The digital pins: the stimulus file's levels, 2 ns edges, through 100 ohm.
astim [rst_n_v pd_v refresh_v code0_v code1_v code2_v code3_v code4_v code5_v code6_v code7_v code8_v code9_v] gemsa_stim
abr_stim [rst_n_v pd_v refresh_v code0_v code1_v code2_v code3_v code4_v code5_v code6_v code7_v code8_v code9_v]
+ [rst_n_s pd_s refresh_s code0_s code1_s code2_s code3_s code4_s code5_s code6_s code7_s code8_s code9_s] stim_driver
.model stim_driver dac_bridge out_low=0 out_high={dvdd} t_rise=2n t_fall=2n
RRST rst_n_s rst_n 100
RPD pd_s pd 100
RREF refresh_s refresh 100
RC0 code0_s code0 100
RC1 code1_s code1 100
RC2 code2_s code2 100
RC3 code3_s code3 100
RC4 code4_s code4 100
RC5 code5_s code5 100
RC6 code6_s code6 100
RC7 code7_s code7 100
RC8 code8_s code8 100
RC9 code9_s code9 100

* The macro, and its 2 pF load. READY drives a 20 fF input.
xdut avdd dvdd 0 vrefh vrefl ibias out clk rst_n pd refresh
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 ready gemsa_top
CLOAD out 0 2p
CREADY ready 0 20f
