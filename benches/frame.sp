plucol whole channel frame from enable, pixel and test rows mixed

.param t_enable=0.95u t_row0=3u row=4.8u cycle=0.1u
.param i_flood=5 i_lit=8 i_first=16 half_drop=0.12 full_drop=0.225 no_stop=10

.include benches/include/plucol_seq.inc
.include build/xschem/plucol_core.spice
.include cells/plucol_column.spice
.include cells/plucol_channel.spice
.include benches/include/channel_fixture.inc
.include benches/include/high_gain.inc

* rows: 0 dark, 1 and 2 lit, 3 to 5 test, 6 lit, 7 test; test is sampled at each row's start
vtest test_source 0 pwl(0 0 {t_row0 + 2.5*row} 0 {t_row0 + 2.5*row + 1n} {vdd}
+ {t_row0 + 5.5*row} {vdd} {t_row0 + 5.5*row + 1n} 0
+ {t_row0 + 6.5*row} 0 {t_row0 + 6.5*row + 1n} {vdd})
rtest test_source test 1k

* flood light while off and through the test rows, so a photodiode left out of reset would saturate;
* otherwise light only from each release to the next signal sample: row 1 half scale, rows 2 and 6 full scale;
* row 6 follows test rows, so it integrates from cycle 5 only and takes twice the light to reach the
* exposure stop early enough for the column to settle
vlight light 0 pwl(0 {i_flood} {t_row0 - 1.5*cycle} {i_flood} {t_row0 - 1.5*cycle + 1n} 0
+ {t_row0 + 47.5*cycle} 0 {t_row0 + 47.5*cycle + 1n} {i_lit}
+ {t_row0 + row + 11*cycle} {i_lit} {t_row0 + row + 11*cycle + 1n} 0
+ {t_row0 + row + 47.5*cycle} 0 {t_row0 + row + 47.5*cycle + 1n} {i_lit}
+ {t_row0 + 2*row + 11*cycle} {i_lit} {t_row0 + 2*row + 11*cycle + 1n} 0
+ {t_row0 + 3*row} 0 {t_row0 + 3*row + 1n} {i_flood}
+ {t_row0 + 5*row + 14*cycle} {i_flood} {t_row0 + 5*row + 14*cycle + 1n} 0
+ {t_row0 + 5*row + 47.5*cycle} 0 {t_row0 + 5*row + 47.5*cycle + 1n} {i_first}
+ {t_row0 + 6*row + 11*cycle} {i_first} {t_row0 + 6*row + 11*cycle + 1n} 0)
vstop stop 0 pwl(0 {no_stop} {t_row0 + 47*cycle} {no_stop} {t_row0 + 47*cycle + 1n} {half_drop}
+ {t_row0 + row + 47*cycle} {half_drop} {t_row0 + row + 47*cycle + 1n} {full_drop}
+ {t_row0 + 2*row + 47*cycle} {full_drop} {t_row0 + 2*row + 47*cycle + 1n} {no_stop}
+ {t_row0 + 5*row + 47*cycle} {no_stop} {t_row0 + 5*row + 47*cycle + 1n} {full_drop})
.include benches/include/light.inc

.tran 2n 41.4u

.control
run
let p1e = v(xchannel.p1e)
let p2 = v(xchannel.p2)
let col = v(col)
let out = v(out)
let vref = v(vref)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata frame.dat p1e p2 col out vref
.endc
.end
