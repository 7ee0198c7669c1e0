* supply, references and bias currents rise together from zero over t_ramp
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vss vss 0 0
vvref vref_source 0 pwl(0 0 {t_ramp} 1.2)
rvref vref_source vref 200
cvref vref 0 20p
vvtlo vtlo_source 0 pwl(0 0 {t_ramp} 0.7)
rvtlo vtlo_source vtlo 200
cvtlo vtlo 0 20p
vvthi vthi_source 0 pwl(0 0 {t_ramp} 0.9)
rvthi vthi_source vthi 200
cvthi vthi 0 20p
ibench vdd ibias pwl(0 0 {t_ramp} 5u)
irowbias row_bias 0 pwl(0 0 {t_ramp} 0.15u)

.include benches/include/clock.inc
.include benches/include/enable.inc

.include benches/include/photodiode.inc

* column line and ADC input
ccol col 0 1.5p
cadc out 0 2p

xchannel vdd vss ibias row_bias vref vtlo vthi clk en test mode1 mode0 col pd out plucol_channel
