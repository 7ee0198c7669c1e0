plucol whole channel from a power-up, pixel rows first

.param t_ramp=10n t_enable=1.01u t_row0=3.1u row=4.8u cycle=0.1u
.param i_lit=8 full_drop=0.225

.include benches/include/plucol_seq.inc
.include build/xschem/plucol_core.spice
.include cells/plucol_column.spice
.include cells/plucol_channel.spice
.include benches/include/high_gain.inc

.include benches/include/power_up_fixture.inc

* rows: 0 dark, 1 full, 2 dark, 3 full, 4 dark
vtest test_source 0 0
rtest test_source test 1k
ctest test 0 20f

* light from each lit row's release at cycle 47 of the row before to its signal sample
vlight light 0 pwl(0 0 {t_row0 + 47.5*cycle} 0 {t_row0 + 47.5*cycle + 1n} {i_lit}
+ {t_row0 + row + 11*cycle} {i_lit} {t_row0 + row + 11*cycle + 1n} 0
+ {t_row0 + 2*row + 47.5*cycle} 0 {t_row0 + 2*row + 47.5*cycle + 1n} {i_lit}
+ {t_row0 + 3*row + 11*cycle} {i_lit} {t_row0 + 3*row + 11*cycle + 1n} 0)
vstop stop 0 {full_drop}
.include benches/include/light.inc

* every node starts at zero, as at a power-up, so there is no operating point
.tran 2n 27.2u uic

.control
run
let p1e = v(xchannel.p1e)
let p2 = v(xchannel.p2)
let col = v(col)
let out = v(out)
let vref = v(vref)
let plate2 = v(xchannel.xcolumn.xcore.xsc.plate2)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata powerup_pixel.dat p1e p2 col out vref plate2
.endc
.end
