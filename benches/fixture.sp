* GEMSA bench fixture, shared by the whole-circuit benches: supplies, references, the bias current, the clock,
* the pin drivers and the 2 pF load around one gemsa_top (instance xdut). The deck that includes it names the
* stimulus: a d_source model "gemsa_stim" reading a vector file that `make` writes from benches/dacmeas.py.
* Every element here is the bench's, not the macro's.
* The decks start their transient with uic, from every node at 0 V with power-down asserted, as at power-up: the
* event-driven operating point of the whole circuit failed every stepping method at 1.08 V with some mismatch draws,
* and ngspice's fallback then repeats, and leaves the digital stimulus unknown. The first microsecond in power-down
* lets the supplies and bias come up before PD is released.
* Each deck sets xtrtol=7 before its transient, ngspice's own default trtol: with XSPICE devices present ngspice
* otherwise lowers it to 1 (ngspice reads xtrtol as a whole number). The largest step is 20 ns; the tran line's 5 ns
* only sets the spacing of the written waveform.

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

* The 10 MHz clock: a triangle, 50 ns up and 50 ns down, through 100 ohm; it crosses half DVDD, where the
* sequencer's bridge switches, 2.5 ns into each period as a 5 ns edge did. A square clock's corners are breakpoints
* after each of which ngspice restarts with a small step: about 23 time points a cycle in hold, against 5 with the
* triangle, where the 20 ns largest step sets the pace (msb bench at tt: 741 s with 5 ns edges, 407 s with the
* triangle; no level moved by more than 4.1 uV). Only CLK's bridge sees the pin, and the sequencer uses the rising
* edge alone. The bridge reports a crossing at the first time point past it, so an edge may come up to one step
* (20 ns) late; a 50 ns largest step let the bridge miss the clock altogether.
VCLK clk_src 0 PULSE(0 {dvdd} 77.5n 50n 50n 0 100n)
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
