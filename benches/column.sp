plucol column strip from enable: offset, gain, dark, full-scale and offset rows

.param t_enable=0.95u t_row0=3u row=4.8u cycle=0.1u
.param i_flood=5 i_lit=8 full_drop=0.225 no_stop=10

.include benches/include/plucol_seq.inc
.include build/xschem/plucol_core.spice
.include cells/plucol_column.spice
.include cells/plucol_channel.spice
.include benches/include/channel_fixture.inc
.include benches/include/high_gain.inc

* rows 0 and 1 test, 2 and 3 pixel rows, 4 the first offset row after a pixel row; test is
* sampled at each row's start
vtest test_source 0 pwl(0 {vdd} {t_row0 + 1.5*row} {vdd} {t_row0 + 1.5*row + 1n} 0
+ {t_row0 + 3.5*row} 0 {t_row0 + 3.5*row + 1n} {vdd})
rtest test_source test 1k

* flood light while off and through the test rows, dark row 2, then full-scale light from
* the release at the end of row 2 to row 3's signal sample
vlight light 0 pwl(0 {i_flood} {t_row0 + 2*row - 1.5*cycle} {i_flood} {t_row0 + 2*row - 1.5*cycle + 1n} 0
+ {t_row0 + 2*row + 47.5*cycle} 0 {t_row0 + 2*row + 47.5*cycle + 1n} {i_lit}
+ {t_row0 + 3*row + 11*cycle} {i_lit} {t_row0 + 3*row + 11*cycle + 1n} 0)
vstop stop 0 pwl(0 {no_stop} {t_row0 + 2*row + 47*cycle} {no_stop} {t_row0 + 2*row + 47*cycle + 1n} {full_drop})
.include benches/include/light.inc

.tran 2n 27u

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

* charge per strip from the shared levels: vthi over the gain row (7.8 to 12.6 us), vref over
* a pixel row (17.4 to 22.2 us), the charge that the column returns into vtlo over the offset
* row after a pixel row (22.2 to 27 us), and the supply current over the same pixel row; the
* times follow t_row0 and row above
let vthi_pa = -1e12 * i(vvthi)
let vref_pa = -1e12 * i(vvref)
let vtlo_back_pa = 1e12 * i(vvtlo)
let supply = -1e6 * i(vdd)
meas tran vthi_charge_pc integ vthi_pa from=7.8u to=12.6u
meas tran vref_charge_pc integ vref_pa from=17.4u to=22.2u
meas tran vtlo_back_charge_pc integ vtlo_back_pa from=22.2u to=27u
meas tran supply_ua avg supply from=17.4u to=22.2u
.endc
.end
