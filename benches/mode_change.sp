plucol whole channel frame from enable that changes gain mode between pixel rows and inside test rows

.param t_enable=0.95u t_row0=3u row=4.8u cycle=0.1u
.param i_flood=5 i_lit=8 i_first=16 half_drop=0.12 full_drop=0.225 bright_drop=0.5 no_stop=10

* row starts; row 2 is a dual row of two slots
.param start1={t_row0 + row} start2={t_row0 + 2*row} start3={t_row0 + 4*row}
.param start4={t_row0 + 5*row} start5={t_row0 + 6*row}

.include benches/include/plucol_seq.inc
.include build/xschem/plucol_core.spice
.include cells/plucol_column.spice
.include cells/plucol_channel.spice
.include benches/include/channel_fixture.inc

* rows: 0 high full scale, 1 low bright, 2 dual half scale, then test rows: 3 high offset,
* 4 low offset, 5 low gain, 6 high offset, 7 high gain. Each mode is set halfway through the
* row before; at row 2 both bits change at once, and row 4 changes the mode after an offset row
vmode1 mode1_source 0 pwl(0 0 {start1 + 2.4u} 0 {start1 + 2.4u + 1n} {vdd}
+ {start2 + 6u} {vdd} {start2 + 6u + 1n} 0)
rmode1 mode1_source mode1 1k
vmode0 mode0_source 0 pwl(0 0 {t_row0 + 2.4u} 0 {t_row0 + 2.4u + 1n} {vdd}
+ {start1 + 2.4u} {vdd} {start1 + 2.4u + 1n} 0
+ {start3 + 2.4u} 0 {start3 + 2.4u + 1n} {vdd}
+ {start5 + 2.4u} {vdd} {start5 + 2.4u + 1n} 0)
rmode0 mode0_source mode0 1k
vtest test_source 0 pwl(0 0 {start2 + 6u} 0 {start2 + 6u + 1n} {vdd})
rtest test_source test 1k

* flood light while off and through the test rows. Row 0 is the first row after the wake, so
* it integrates from cycle 5 only and takes twice the light; rows 1 and 2 are lit from the
* release before them to their signal sample
vlight light 0 pwl(0 {i_flood} {t_row0 - 1.5*cycle} {i_flood} {t_row0 - 1.5*cycle + 1n} 0
+ {t_row0 + 5.5*cycle} 0 {t_row0 + 5.5*cycle + 1n} {i_first}
+ {t_row0 + 11*cycle} {i_first} {t_row0 + 11*cycle + 1n} 0
+ {t_row0 + 47.5*cycle} 0 {t_row0 + 47.5*cycle + 1n} {i_lit}
+ {start1 + 11*cycle} {i_lit} {start1 + 11*cycle + 1n} 0
+ {start1 + 47.5*cycle} 0 {start1 + 47.5*cycle + 1n} {i_lit}
+ {start2 + 11*cycle} {i_lit} {start2 + 11*cycle + 1n} 0
+ {start3} 0 {start3 + 1n} {i_flood})
vstop stop 0 pwl(0 {full_drop} {t_row0 + 47*cycle} {full_drop} {t_row0 + 47*cycle + 1n} {bright_drop}
+ {start1 + 47*cycle} {bright_drop} {start1 + 47*cycle + 1n} {half_drop}
+ {start2 + 95*cycle} {half_drop} {start2 + 95*cycle + 1n} {no_stop})
.include benches/include/light.inc

.tran 2n 46.4u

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
wrdata mode_change.dat p1e p2 strobe col out vref vtlo vthi
.endc
.end
