* gain mode held at dual gain, code 10
vmode1 mode1_source 0 {vdd}
rmode1 mode1_source mode1 1k
vmode0 mode0_source 0 0
rmode0 mode0_source mode0 1k
