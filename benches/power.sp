plucol channel supply power over a pixel row at typical

.param t_enable=0.95u t_row0=3u row=4.8u cycle=0.1u
.param i_full=1.6n

.include benches/include/plucol_seq.inc
.include build/xschem/plucol_core.spice
.include cells/plucol_column.spice
.include cells/plucol_channel.spice
.include benches/include/channel_fixture.inc
.include benches/include/high_gain.inc

vtest test_source 0 0
rtest test_source test 1k
iphoto pd vss pwl(0 0 {t_row0 + 47.5*cycle} 0 {t_row0 + 47.5*cycle + 1n} {i_full}
+ {t_row0 + row + 11*cycle} {i_full} {t_row0 + row + 11*cycle + 1n} 0)

.tran 2n 12.6u

* the bench bias current is drawn from vdd, so it is counted
.meas tran supply_current avg i(vdd) from={t_row0 + row} to={t_row0 + 2*row}
.meas tran power_uw param='-supply_current*vdd*1e6'

.end
