plucol core alone, a 0.2 V column step through the reset and amplify phases into 2 pF

.include benches/include/supplies.inc
.include build/xschem/plucol_bias.spice

ven en_source 0 pwl(0 0 100n 0 101n {vdd})
ren en_source en 1k
xbias vdd vss ibias en vbn vbnc vbp vbpc plucol_bias

* phases as the sequencer orders them in a high-gain row, 1 ns edges through 1 kOhm
vp1e p1e_source 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rp1e p1e_source p1e 1k
vp1 p1_source 0 pwl(0 {vdd} 2.1u {vdd} 2.101u 0)
rp1 p1_source p1 1k
vp2 p2_source 0 pwl(0 0 2.2u 0 2.201u {vdd})
rp2 p2_source p2 1k
vp1l p1l_source 0 pwl(0 {vdd} 1.9u {vdd} 1.901u 0)
rp1l p1l_source p1l 1k

* column from signal to reset level, driven like a pixel follower
vcol col_source 0 pwl(0 0.7 2.5u 0.7 2.501u 0.9)
rcol col_source col 5k
ccol col 0 1.5p

xcore vdd vss col out vref p1e p1 p2 p1l vss vbn vbnc vbp vbpc plucol_core
cadc out 0 2p

.tran 1n 4.5u

.control
run
let col = v(col)
let out = v(out)
let vref = v(vref)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata core.dat col out vref
.endc
.end
