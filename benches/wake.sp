plucol bias start-up from enable, loaded by the core and the column

.param t_enable=0.5u

.include build/xschem/plucol_core.spice

.include benches/include/supplies.inc
.include benches/include/enable.inc

* reset phase held, so the OTA sits in unity feedback through S1
vp1e p1e_source 0 {vdd}
rp1e p1e_source p1e 1k
vp1 p1_source 0 {vdd}
rp1 p1_source p1 1k
vp2 p2 0 0
vload load_source 0 {vdd}
rload load_source load 1k
vcol col_source 0 0.9
rcol col_source col 10k
ccol col 0 1.5p

xbias vdd vss ibias en vbn vbnc vbp vbpc plucol_bias
xcore vdd vss col out vref p1e p1 p2 vss vss vbn vbnc vbp vbpc plucol_core
xload vdd vss col vbn vbnc load plucol_colload
cadc out 0 2p

.tran 2n 6u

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
