.include benches/include/supplies.inc
.include benches/include/test_levels.inc
.include benches/include/clock.inc
.include benches/include/enable.inc

.include benches/include/photodiode.inc

* column line and ADC input
ccol col 0 1.5p
cadc out 0 2p

* row driver bias, a copy of the chip's row bias current
irowbias row_bias 0 0.15u

xchannel vdd vss ibias row_bias vref vtlo vthi clk en test mode1 mode0 col pd out plucol_channel
