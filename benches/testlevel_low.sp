plucol test mode in low gain, offset row then gain row through the injector

.param t_enable=0.95u t_row0=3u row=4.8u cycle=0.1u

.include benches/include/plucol_seq.inc
.include build/xschem/plucol_core.spice
.include cells/plucol_column.spice
.include cells/plucol_channel.spice
.include benches/include/channel_fixture.inc
.include benches/include/low_gain.inc

vtest test_source 0 {vdd}
rtest test_source test 1k
iphoto pd vss 0

.tran 2n 12.6u

.control
* test levels 0.5 V apart, so the gain row steps the output over the whole 0.8 V span
alter vvtlo dc = 0.4
run
let p1e = v(xchannel.p1e)
let p2 = v(xchannel.p2)
let thi = v(xchannel.thi)
let col = v(col)
let out = v(out)
let vref = v(vref)
let vtlo = v(vtlo)
let vthi = v(vthi)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata testlevel_low.dat p1e p2 thi col out vref vtlo vthi
.endc
.end
