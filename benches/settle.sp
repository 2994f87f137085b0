GEMSA settle bench: the whole circuit steps its output 0 to 1023 to 0 into 2 pF.
* Figures (post): t_settle_us, the worse edge, from the update edge (SOT closing) to within 0.5 LSB for good. Row settle.
* DIS brings OUT to VCM (0.10 V, code 0's level) before every update, so the full-scale fall happens at DIS, not
* after the update edge: t_settle_up_us is the full-scale rise, t_recover_us the return to code 0 from the update's
* switching, which is what follows the update edge when the code falls.
* The stimulus (codes, power-down) and the windows that benches/dacmeas.py measures come from one place,
* benches/dacmeas.py; `make` writes the vector file. The deck only simulates and writes the waveform.
.include ../circuit/gemsa_top.sp
.include fixture.sp
.model gemsa_stim d_source input_file="$ROOT/build/stim/settle.vec"

.control
save v(out) v(ready) v(xdut.sot)
set xtrtol=7
tran 5n 25.1u 0 20n uic
rusage traniter tranpoints accept rejected trantime
linearize v(out) v(ready) v(xdut.sot)
set wr_singlescale
set wr_vecnames
wrdata wave.dat v(out) v(ready) v(xdut.sot)
echo "settle bench: waveform written"
.endc
.end
