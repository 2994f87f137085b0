GEMSA model deck: output noise from .noise, the charge frozen at auto-zero (code 0) and the hold loop (code 512)
.include corner.sp
.include cells.sp

VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}
VRLA rla 0 dc {vrefl} ac 1
VRHA rha 0 {vrefh}
VRLH rlh 0 dc {vrefl} ac 1
VRHH rhh 0 {vrefh}

* Auto-zero at code 0, the noisiest code in the noise bench. FROZEN is the charge that AZ's opening freezes on
* the array, as a voltage on Ctot (unit weights); bench-only and noiseless.
XAZ topa topa outa vrefla busba bta b0a b1a b2a b3a b4a rla rha avdd dvdd 0 dacphase msb=0 upper=0 hold=0
BFROZEN frozen 0 V = V(topa) - (V(bta) + V(b0a) + 2*V(b1a) + 4*V(b2a) + 8*V(b3a) + 16*V(b4a)) / 32
RFROZEN frozen 0 1meg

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

noise v(frozen) VRLA dec 5 1 100g
let vn_frozen_uv = onoise_total * 1e6
print vn_frozen_uv

noise v(outh) VRLH dec 5 10 100meg
let vn_hold_uv = onoise_total * 1e6
print vn_hold_uv
.endc
.end
