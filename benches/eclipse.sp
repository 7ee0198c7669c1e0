plucol sun on the pixel, light on through whole rows at 6 nA and 600 nA, each followed by a dark row

.param t_enable=0.95u t_row0=3u row=4.8u cycle=0.1u
.param i_sun=6n i_eclipse=600n

.include benches/include/plucol_seq.inc
.include build/xschem/plucol_core.spice
.include cells/plucol_column.spice
.include cells/plucol_channel.spice
.include benches/include/channel_fixture.inc
.include benches/include/high_gain.inc

vtest test_source 0 0
rtest test_source test 1k

* rows: 0 dark, 1 sun, 2 dark, 3 sun a hundred times stronger, 4 dark
* each sun row is lit from the previous row's reset read to just before its own release, with
* 20 ns edges, since a 1 ns step of 600 nA onto a floating photodiode stalls the time step
iphoto pd vss pwl(0 0 {t_row0 + 46.4*cycle} 0 {t_row0 + 46.6*cycle} {i_sun}
+ {t_row0 + row + 46.3*cycle} {i_sun} {t_row0 + row + 46.5*cycle} 0
+ {t_row0 + 2*row + 46.4*cycle} 0 {t_row0 + 2*row + 46.6*cycle} {i_eclipse}
+ {t_row0 + 3*row + 46.3*cycle} {i_eclipse} {t_row0 + 3*row + 46.5*cycle} 0)

.tran 2n 27.2u

* trapezoidal steps stall on the photodiode's forward junction at 600 nA and 85 C
.option method=gear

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
wrdata eclipse.dat p1e p2 col out vref
.endc
.end
