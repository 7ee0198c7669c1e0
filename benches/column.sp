plucol column strip from enable: offset, gain, dark and full-scale rows

.param t_enable=0.95u t_row0=3u row=4.8u cycle=0.1u
.param i_flood=5 i_lit=8 full_drop=0.225 no_stop=10

.include benches/include/plucol_seq.inc
.include build/xschem/plucol_core.spice
.include cells/plucol_column.spice
.include cells/plucol_channel.spice
.include benches/include/channel_fixture.inc

* rows 0 and 1 test, 2 and 3 pixel rows; test is sampled at each row's start
vtest test_source 0 pwl(0 {vdd} {t_row0 + 1.5*row} {vdd} {t_row0 + 1.5*row + 1n} 0)
rtest test_source test 1k

* flood light while off and through the test rows, dark row 2, then full-scale light from
* the release at the end of row 2 to row 3's signal sample
vlight light 0 pwl(0 {i_flood} {t_row0 + 2*row - 1.5*cycle} {i_flood} {t_row0 + 2*row - 1.5*cycle + 1n} 0
+ {t_row0 + 2*row + 47.5*cycle} 0 {t_row0 + 2*row + 47.5*cycle + 1n} {i_lit}
+ {t_row0 + 3*row + 11*cycle} {i_lit} {t_row0 + 3*row + 11*cycle + 1n} 0)
vstop stop 0 pwl(0 {no_stop} {t_row0 + 2*row + 47*cycle} {no_stop} {t_row0 + 2*row + 47*cycle + 1n} {full_drop})
.include benches/include/light.inc

.tran 2n 22.2u

.control
run
let p1e = v(xchannel.p1e)
let p2 = v(xchannel.p2)
let thi = v(xchannel.thi)
let col = v(col)
let out = v(out)
let vref = v(vref)
let vtlo = v(vtlo)
let vthi = v(vthi)
let en = v(en)
let vbn = v(xchannel.xcolumn.vbn)
let vbnc = v(xchannel.xcolumn.vbnc)
let vbp_drive = v(vdd) - v(xchannel.xcolumn.vbp)
let vbpc_drive = v(vdd) - v(xchannel.xcolumn.vbpc)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata column.dat p1e p2 thi col out vref vtlo vthi en vbn vbnc vbp_drive vbpc_drive
.endc
.end
