plucol bias generator alone, start-up from enable

.param t_enable=0.5u

.include benches/include/supplies.inc
.include benches/include/enable.inc

xbias vdd vss ibias en vbn vbnc vbp vbpc plucol_bias

.tran 2n 4u

.control
run
let en = v(en)
let vbn = v(vbn)
let vbnc = v(vbnc)
let vbp_drive = v(vdd) - v(vbp)
let vbpc_drive = v(vdd) - v(vbpc)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wake.dat en vbn vbnc vbp_drive vbpc_drive
.endc
.end
