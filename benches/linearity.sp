plucol column to output linearity over the 0.8 V output span

.param t_enable=0.95u t_row0=3u row=4.8u cycle=0.1u
.param base=0.85 unit_step=0.04

.include benches/include/plucol_seq.inc
.include build/xschem/plucol_core.spice

.include benches/include/supplies.inc
.include benches/include/clock.inc
.include benches/include/enable.inc
vtest test 0 0

* column steps of 0 to 0.2 V, one a row, from cycle 15 to just after the row ends
vcol col_source 0 pwl(0 {base}
+ {t_row0 + 1*row + 15*cycle} {base} {t_row0 + 1*row + 15*cycle + 10n} {base + 1*unit_step}
+ {t_row0 + 1*row + 47*cycle + 50n} {base + 1*unit_step} {t_row0 + 1*row + 47*cycle + 60n} {base}
+ {t_row0 + 2*row + 15*cycle} {base} {t_row0 + 2*row + 15*cycle + 10n} {base + 2*unit_step}
+ {t_row0 + 2*row + 47*cycle + 50n} {base + 2*unit_step} {t_row0 + 2*row + 47*cycle + 60n} {base}
+ {t_row0 + 3*row + 15*cycle} {base} {t_row0 + 3*row + 15*cycle + 10n} {base + 3*unit_step}
+ {t_row0 + 3*row + 47*cycle + 50n} {base + 3*unit_step} {t_row0 + 3*row + 47*cycle + 60n} {base}
+ {t_row0 + 4*row + 15*cycle} {base} {t_row0 + 4*row + 15*cycle + 10n} {base + 4*unit_step}
+ {t_row0 + 4*row + 47*cycle + 50n} {base + 4*unit_step} {t_row0 + 4*row + 47*cycle + 60n} {base}
+ {t_row0 + 5*row + 15*cycle} {base} {t_row0 + 5*row + 15*cycle + 10n} {base + 5*unit_step}
+ {t_row0 + 5*row + 47*cycle + 50n} {base + 5*unit_step} {t_row0 + 5*row + 47*cycle + 60n} {base})
rcol col_source col 1k
ccol col 0 1.5p

xseq vdd vss clk en test sel load rst_b p1e p1 p2 tlo thi plucol_seq_x
xbias vdd vss ibias en vbn vbnc vbp vbpc plucol_bias
xcore vdd vss col out vref p1e p1 p2 vss vss vbn vbnc vbp vbpc plucol_core
cadc out 0 2p

.tran 2n 31.8u

.control
run
let p1e = v(p1e)
let p2 = v(p2)
let col = v(col)
let out = v(out)
let vref = v(vref)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata linearity.dat p1e p2 col out vref
.endc
.end
