plucol whole channel, one dark and one full-scale pixel row from enable

.param t_enable=0.95u t_row0=3u row=4.8u cycle=0.1u
.param i_flood=5 i_lit=8 full_drop=0.225 no_stop=10

.include benches/include/plucol_seq.inc
.include build/xschem/plucol_core.spice
.include cells/plucol_column.spice
.include cells/plucol_channel.spice
.include benches/include/channel_fixture.inc
.include benches/include/high_gain.inc

vtest test_source 0 0
rtest test_source test 1k

* flood light while the channel is off, dark row 0, then full-scale light from the release
* at the end of row 0 to row 1's signal sample
vlight light 0 pwl(0 {i_flood} {t_row0 - 1.5*cycle} {i_flood} {t_row0 - 1.5*cycle + 1n} 0
+ {t_row0 + 47.5*cycle} 0 {t_row0 + 47.5*cycle + 1n} {i_lit}
+ {t_row0 + row + 11*cycle} {i_lit} {t_row0 + row + 11*cycle + 1n} 0)
vstop stop 0 pwl(0 {no_stop} {t_row0 + 47*cycle} {no_stop} {t_row0 + 47*cycle + 1n} {full_drop})
.include benches/include/light.inc

.tran 2n 12.6u

.control
run
let p1e = v(xchannel.p1e)
let p2 = v(xchannel.p2)
let col = v(col)
let out = v(out)
let vref = v(vref)
let rst_b = v(xchannel.rst_b)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata row.dat p1e p2 col out vref rst_b
.endc
.end
