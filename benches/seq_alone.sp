plucol sequencer alone through d_cosim

.param vdd=1.8
.param period=100n

.include include/plucol_seq.inc

vsupply vdd 0 {vdd}

* clock and pins through 1 kOhm
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n {period/2 - 1n} {period})
rclk clk_src clk 1k
cclk clk 0 50f
ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_src en 1k
cen en 0 50f

* rows: pixel, offset, gain, pixel in high gain, then a dual pixel row
* test and mode change mid-row, so each row start sees them settled
vtest test_src 0 pwl(0 0 5u 0 5.001u {vdd} 15u {vdd} 15.001u 0)
rtest test_src test 1k
ctest test 0 50f
vmode1 mode1_src 0 pwl(0 0 20u 0 20.001u {vdd})
rmode1 mode1_src mode1 1k
cmode1 mode1 0 50f
vmode0 mode0 0 0

xseq vdd 0 clk en test mode1 mode0 sel load rst_b p1e p1 p2 p1l p2l tlo thi strobe plucol_seq_x

* next-stage gate load
csel sel 0 5f
cload load 0 5f
crst rst_b 0 5f
cp1e p1e 0 5f
cp1 p1 0 5f
cp2 p2 0 5f
ctlo tlo 0 5f
cthi thi 0 5f
cp1l p1l 0 5f
cp2l p2l 0 5f
cstrobe strobe 0 5f

.tran 1n 32.4u

* en rises before clock rise 11, so rise 31 starts row 0
.meas tran t_edge1 when v(clk)={vdd/2} rise=11
.meas tran t_row0 when v(clk)={vdd/2} rise=31
.meas tran t_row1 when v(clk)={vdd/2} rise=79
.meas tran t_row2 when v(clk)={vdd/2} rise=127
.meas tran t_row3 when v(clk)={vdd/2} rise=175
.meas tran t_row4 when v(clk)={vdd/2} rise=223
.meas tran t_row5 when v(clk)={vdd/2} rise=319
.meas tran t_rst_b_rise when v(rst_b)={vdd/2} rise=1
.meas tran t_p1e_fall when v(p1e)={vdd/2} fall=1
.meas tran t_tlo_rise when v(tlo)={vdd/2} rise=1
.meas tran t_tlo_fall_offset when v(tlo)={vdd/2} fall=1
.meas tran t_tlo_fall_gain when v(tlo)={vdd/2} fall=2
.meas tran t_thi_rise when v(thi)={vdd/2} rise=1
.meas tran t_sel_rise_row3 when v(sel)={vdd/2} rise=2
.meas tran rst_b_wake_max max v(rst_b) from=10n to=3u
.meas tran load_test_max max v(load) from=7.9u to=17.4u
.meas tran thi_offset_max max v(thi) from=7.9u to=12.6u
.meas tran t_strobe_row0 when v(strobe)={vdd/2} rise=1
.meas tran t_p1l_fall_high when v(p1l)={vdd/2} fall=1
.meas tran t_p1l_rise when v(p1l)={vdd/2} rise=5
.meas tran t_p1l_fall when v(p1l)={vdd/2} fall=5
.meas tran t_p2l_rise when v(p2l)={vdd/2} rise=1
.meas tran t_p2l_fall when v(p2l)={vdd/2} fall=1
.meas tran t_strobe_high when v(strobe)={vdd/2} rise=5
.meas tran t_strobe_low when v(strobe)={vdd/2} rise=6
.meas tran t_rst_b_rise_dual when v(rst_b)={vdd/2} rise=5
.meas tran low_high_max max v(p2l) from=0 to=22.2u
.meas tran p1e_dual_middle_max max v(p1e) from=26.95u to=27.15u

* edge positions in clock cycles (expected 20, 5, 12, 0, 47, 15, 16 and 0, then 46 for the
* strobe and 11 for p1l's fall in high gain, and 0, 13, 48, 95, 46, 94 and 95 in the dual row)
.meas tran wake_cycles param='(t_row0 - t_edge1) / period'
.meas tran rst_b_rise_cycle param='(t_rst_b_rise - t_row0) / period'
.meas tran p1e_fall_cycle param='(t_p1e_fall - t_row0) / period'
.meas tran tlo_rise_cycle param='(t_tlo_rise - t_row1) / period'
.meas tran tlo_fall_cycle_offset param='(t_tlo_fall_offset - t_row1) / period'
.meas tran tlo_fall_cycle_gain param='(t_tlo_fall_gain - t_row2) / period'
.meas tran thi_rise_cycle param='(t_thi_rise - t_row2) / period'
.meas tran sel_rise_cycle_row3 param='(t_sel_rise_row3 - t_row3) / period'
.meas tran strobe_cycle param='(t_strobe_row0 - t_row0) / period'
.meas tran p1l_fall_cycle_high param='(t_p1l_fall_high - t_row0) / period'
.meas tran p1l_rise_cycle param='(t_p1l_rise - t_row4) / period'
.meas tran p1l_fall_cycle param='(t_p1l_fall - t_row4) / period'
.meas tran p2l_rise_cycle param='(t_p2l_rise - t_row4) / period'
.meas tran p2l_fall_cycle param='(t_p2l_fall - t_row4) / period'
.meas tran strobe_high_cycle param='(t_strobe_high - t_row4) / period'
.meas tran strobe_low_cycle param='(t_strobe_low - t_row4) / period'
.meas tran dual_cycles param='(t_row5 - t_row4) / period'
.meas tran rst_b_rise_cycle_dual param='(t_rst_b_rise_dual - t_row4) / period'
.meas tran position_errors param='(abs(wake_cycles - 20) > 0.1) + (abs(rst_b_rise_cycle - 5) > 0.1) + (abs(p1e_fall_cycle - 12) > 0.1)
+ + (abs(tlo_rise_cycle) > 0.1) + (abs(tlo_fall_cycle_offset - 47) > 0.1) + (abs(tlo_fall_cycle_gain - 15) > 0.1)
+ + (abs(thi_rise_cycle - 16) > 0.1) + (abs(sel_rise_cycle_row3) > 0.1)
+ + (rst_b_wake_max > 0.1) + (load_test_max > 0.1) + (thi_offset_max > 0.1)
+ + (abs(strobe_cycle - 46) > 0.1) + (abs(p1l_fall_cycle_high - 11) > 0.1)
+ + (abs(p1l_rise_cycle) > 0.1) + (abs(p1l_fall_cycle - 13) > 0.1)
+ + (abs(p2l_rise_cycle - 48) > 0.1) + (abs(p2l_fall_cycle - 95) > 0.1) + (abs(strobe_high_cycle - 46) > 0.1)
+ + (abs(strobe_low_cycle - 94) > 0.1) + (abs(dual_cycles - 96) > 0.1) + (abs(rst_b_rise_cycle_dual - 95) > 0.1)
+ + (low_high_max > 0.1) + (p1e_dual_middle_max > 0.1)'
.meas tran clk_to_p1e_ns param='(t_p1e_fall - t_row0 - 12 * period) * 1e9'

.end
