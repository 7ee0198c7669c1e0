plucol whole channel frame in dual gain from enable, pixel rows of four levels and test rows

.param t_enable=0.95u t_row0=3u row=9.6u cycle=0.1u
.param i_flood=5 i_lit=8 half_drop=0.12 full_drop=0.225 bright_drop=0.5 no_stop=10

.include benches/include/plucol_seq.inc
.include build/xschem/plucol_core.spice
.include cells/plucol_column.spice
.include cells/plucol_channel.spice
.include benches/include/channel_fixture.inc
.include benches/include/dual_gain.inc

* rows of 96 cycles: 0 dark, 1 half, 2 full and 3 bright scale, 4 and 5 test
vtest test_source 0 pwl(0 0 {t_row0 + 3.5*row} 0 {t_row0 + 3.5*row + 1n} {vdd})
rtest test_source test 1k

* flood light while off and through the test rows; otherwise light from each release to the
* next signal sample, stopped at half, full and bright scale
vlight light 0 pwl(0 {i_flood} {t_row0 - 1.5*cycle} {i_flood} {t_row0 - 1.5*cycle + 1n} 0
+ {t_row0 + 95.5*cycle} 0 {t_row0 + 95.5*cycle + 1n} {i_lit}
+ {t_row0 + row + 11*cycle} {i_lit} {t_row0 + row + 11*cycle + 1n} 0
+ {t_row0 + row + 95.5*cycle} 0 {t_row0 + row + 95.5*cycle + 1n} {i_lit}
+ {t_row0 + 2*row + 11*cycle} {i_lit} {t_row0 + 2*row + 11*cycle + 1n} 0
+ {t_row0 + 2*row + 95.5*cycle} 0 {t_row0 + 2*row + 95.5*cycle + 1n} {i_lit}
+ {t_row0 + 3*row + 11*cycle} {i_lit} {t_row0 + 3*row + 11*cycle + 1n} 0
+ {t_row0 + 4*row} 0 {t_row0 + 4*row + 1n} {i_flood})
vstop stop 0 pwl(0 {no_stop} {t_row0 + 95*cycle} {no_stop} {t_row0 + 95*cycle + 1n} {half_drop}
+ {t_row0 + row + 95*cycle} {half_drop} {t_row0 + row + 95*cycle + 1n} {full_drop}
+ {t_row0 + 2*row + 95*cycle} {full_drop} {t_row0 + 2*row + 95*cycle + 1n} {bright_drop}
+ {t_row0 + 3*row + 95*cycle} {bright_drop} {t_row0 + 3*row + 95*cycle + 1n} {no_stop})
.include benches/include/light.inc

.tran 2n 60.8u

.control
run
let p1e = v(xchannel.p1e)
let p2 = v(xchannel.p2)
let strobe = v(xchannel.strobe)
let col = v(col)
let out = v(out)
let vref = v(vref)
let vtlo = v(vtlo)
let vthi = v(vthi)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata frame_dual.dat p1e p2 strobe col out vref vtlo vthi
.endc
.end
