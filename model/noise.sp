GEMSA model deck: output noise from .noise, the charge frozen at auto-zero (code 0) and the hold loop (code 512)
.include corner.sp
.include cells.sp

* The default solver, since .noise fails under the KLU set for every bench
.options sparse

VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}
VRLA rla 0 dc {vrefl} ac 1
VRHA rha 0 {vrefh}
VRLH rlh 0 dc {vrefl} ac 1
VRHH rhh 0 {vrefh}
VCTOT ctot_pf 0 {32*(cap_carea*12.86*12.86 + 40e-18*4*12.86)*1e12}

* Auto-zero at code 0, the noisiest code in the noise bench. V(xaz.topsw, topa) is the current that AZ brings
* onto TOP (the fixture's bench-only meter); over j 2 pi f Ctot it is the charge that AZ's opening freezes.
XAZ topa topa outa vrefla busba bta b0a b1a b2a b3a b4a rla rha avdd dvdd 0 dacphase msb=0 upper=0 hold=0

* Hold at code 512. The loop's only feedback is through Ctot: a noiseless 1 Gohm from TOP to OUT less the held
* charge's voltage gives .op and .noise a DC path (as in the noise bench)
XH toph toph outh vreflh busbh bth b0h b1h b2h b3h b4h rlh rhh avdd dvdd 0 dacphase msb=16 upper=0 hold=1
BHELD held 0 V = V(outh) - V(busbh) + V(vreflh)
RDC toph held 1G noisy=0

.control
set num_threads=1
op
let op_check_mv = (v(outh) - v(busbh)) * 1000
print op_check_mv

let ctot = v(ctot_pf) * 1e-12
set ctot = "$&ctot"
noise v(xaz.topsw, topa) VRLA dec 20 1 100g
setplot noise1
let frozen = onoise_spectrum / (2 * pi * frequency * $ctot)
let power = integ(frozen * frozen)
let vn_frozen_uv = sqrt(power[length(power) - 1]) * 1e6
print vn_frozen_uv

noise v(outh) VRLH dec 5 10 100meg
let vn_hold_uv = onoise_total * 1e6
print vn_hold_uv
.endc
.end
