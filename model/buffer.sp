GEMSA model deck: the buffer's input error against its output level, at one corner and mismatch draw
.include corner.sp
.include cells.sp

VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}
VCM vcm 0 {vrefl}

* IBIAS source as in benches/fixture.sp
BIB avdd ibias I = {ibias}*tanh(V(avdd,ibias)/0.05)
RIB avdd ibias 100meg

XPDLS 0 pda pdba avdd dvdd 0 gemsa_pdls
XBIAS ibias vbp vbn pda pdba avdd 0 gemsa_bias
XBUF vcm inn out vbp vbn pda pdba avdd 0 gemsa_buf

* Follower with a level shift: INN = OUT - VSHIFT, so OUT sweeps VCM to VCM + 0.25 V
VSHIFT out inn dc 0
CL out 0 2p

.control
set num_threads=1
dc vshift 0 0.26 0.02
let error = v(vcm) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata buffer.dat v(out) error
echo "buffer: points written"
.endc
.end
