plucol OTA alone in its bias: open-loop gain over the output span, unity-gain frequency, noise and slew rate

.include benches/include/supplies.inc
ven en_source 0 {vdd}
ren en_source en 1k
xbias vdd vss ibias en vbn vbnc vbp vbpc plucol_bias

* open loop: inn follows out through 1 GOhm and 1 uF, vshift sets out to vref - shift.
* The load is the 2 pF ADC input and one Cf unit, close to the amplify phase's 2.08 pF.
vin inp_a vref dc 0 ac 1
xota_a vdd vss inp_a inn_a out_a vbn vbnc vbp vbpc plucol_ota
vshift shift_a out_a dc 0
rdc_a shift_a inn_a 1g
cdc_a inn_a vss 1u
cadc_a out_a vss 2p
xload_a out_a vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1

* slew: the stage's capacitors around the OTA, a 0.2 V column step each way
vstep step vss pwl(0 0.7 1u 0.7 1.001u 0.9 3u 0.9 3.001u 0.7)
xcin1 inn_b step sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcin2 inn_b step sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcin3 inn_b step sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcin4 inn_b step sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcf inn_b out_b sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xota_b vdd vss vref inn_b out_b vbn vbnc vbp vbpc plucol_ota
rdc_b out_b inn_b 1g
cadc_b out_b vss 2p

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* noise first, so that its spectrum is the plot noise1
noise v(out_a) vin dec 20 1k 100meg
setplot noise1
wrdata ota_noise.dat inoise_spectrum

* gain at three output levels; the span gain is the harmonic mean over 0.4 to 1.2 V
ac dec 20 10 1g
set high_plot = $curplot
alter vshift dc = 0.4
ac dec 20 10 1g
set mid_plot = $curplot
alter vshift dc = 0.8
ac dec 20 10 1g
set low_plot = $curplot
let gain_high = mag({$high_plot}.v(out_a)[0])
let gain_mid = mag({$mid_plot}.v(out_a)[0])
let gain_low = mag({$low_plot}.v(out_a)[0])
let span = 6/(1/gain_high + 4/gain_mid + 1/gain_low)
let ota_gain_db = db(gain_high)
let ota_gain_low_db = db(gain_low)
let ota_span_gain_db = db(span)
echo "ota_gain_db = $&ota_gain_db"
echo "ota_gain_low_db = $&ota_gain_low_db"
echo "ota_span_gain_db = $&ota_span_gain_db"
setplot $high_plot
let ugf = -1
meas ac ugf when vdb(out_a)=0 fall=1
if ugf < 0
  echo "the open-loop gain never falls through 0 dB"
  quit 1
end
let ota_ugf_mhz = ugf/1e6
echo "ota_ugf_mhz = $&ota_ugf_mhz"

tran 1n 5u
let dout = deriv(v(out_b))
let fall_slope = 1
let rise_slope = -1
meas tran fall_slope min dout from=1.01u to=1.6u
meas tran rise_slope max dout from=3.01u to=3.6u
if fall_slope > 0 or rise_slope < 0
  echo "the output did not step both ways"
  quit 1
end
let ota_slew_fall_v_per_us = -fall_slope/1e6
let ota_slew_rise_v_per_us = rise_slope/1e6
echo "ota_slew_fall_v_per_us = $&ota_slew_fall_v_per_us"
echo "ota_slew_rise_v_per_us = $&ota_slew_rise_v_per_us"
.endc
.end
