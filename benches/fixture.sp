* GEMSA bench fixture around one gemsa_top (xdut), shared by the whole-circuit benches

* Each deck starts its transient with uic in power-down (design note 14) and sets xtrtol=7 (design note 19).

* Defaults for a run by hand. The sign-off tool appends each corner's values, which win.
.param vdd=1.2 dvdd=1.2 vrefl=0.10 vrefh=0.35 ibias=1u

* Supplies
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}

* References through the readout's 50 ohm
VREFH vrefh_src 0 {vrefh}
RREFH vrefh_src vrefh 50
VREFL vrefl_src 0 {vrefl}
RREFL vrefl_src vrefl 50

* IBIAS source, which stops when the pin opens in power-down. The 100 Mohm gives the opened pin a DC path
* (design note 14).
BIBIAS avdd ibias I = {ibias}*tanh(V(avdd,ibias)/0.05)
RIBIAS avdd ibias 100meg

* 10 MHz clock as a triangle, whose corners are not breakpoints (design note 19). It crosses half DVDD 2.5 ns into
* each period, as a 5 ns edge did.
VCLK clk_src 0 PULSE(0 {dvdd} 77.5n 50n 50n 0 100n)
RCLK clk_src clk 100

* Digital pins, 2 ns edges through 100 ohm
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

* Macro, 2 pF load and READY's 20 fF input
xdut avdd dvdd 0 vrefh vrefl ibias out clk rst_n pd refresh
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 ready gemsa_top
CLOAD out 0 2p
CREADY ready 0 20f
