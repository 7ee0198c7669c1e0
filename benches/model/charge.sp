plucol whole channel, two dark rows and a row with a known charge at the photodiode

.param t_enable=0.95u t_row0=3u row=4.8u cycle=0.1u

.include benches/include/plucol_seq.inc
.include build/xschem/plucol_core.spice
.include cells/plucol_column.spice
.include cells/plucol_channel.spice
.include benches/include/channel_fixture.inc
.include benches/include/high_gain.inc

vtest test_source 0 0
rtest test_source test 1k

* dark rows 0 and 1, then i_charge from light_on to light_off inside row 2
iphoto pd vss pwl(0 0 {light_on} 0 {light_on + 1n} {i_charge} {light_off} {i_charge} {light_off + 1n} 0)

.tran 2n 17.4u

.control
run
let p1e = v(xchannel.p1e)
let p2 = v(xchannel.p2)
let col = v(col)
let out = v(out)
let vref = v(vref)
let pd = v(pd)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata charge.dat p1e p2 col out vref pd
.endc
.end
