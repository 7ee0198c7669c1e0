plucol column to output linearity over the 0.8 V output span

.param t_enable=0.95u t_row0=3u row=4.8u cycle=0.1u
.param base=0.85 unit_step=0.04

.include benches/include/plucol_seq.inc
.include build/xschem/plucol_core.spice

.include benches/include/supplies.inc
.include benches/include/clock.inc
.include benches/include/enable.inc
vtest test 0 0
.include benches/include/high_gain.inc

.include benches/include/column_steps.inc

xseq vdd vss clk en test mode1 mode0 sel load rst_b p1e p1 p2 p1l p2l tlo thi strobe plucol_seq_x
xbias vdd vss ibias en vbn vbnc vbp vbpc plucol_bias
xcore vdd vss col out vref p1e p1 p2 p1l p2l vbn vbnc vbp vbpc plucol_core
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
