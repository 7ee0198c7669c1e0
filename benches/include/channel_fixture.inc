.include benches/include/supplies.inc
.include benches/include/test_levels.inc
.include benches/include/clock.inc
.include benches/include/enable.inc

.include benches/include/photodiode.inc

* column line and ADC input
ccol col 0 1.5p
cadc out 0 2p

xchannel vdd vss ibias vref vtlo vthi clk en test col pd out plucol_channel
