plucol column sink alone, current and output resistance over the column's range

.include benches/include/supplies.inc
ven en_source 0 {vdd}
ren en_source en 1k
vload load_source 0 {vdd}
rload load_source load 1k

xbias vdd vss ibias en vbn vbnc vbp vbpc plucol_bias
xload vdd vss col vbn vbnc load plucol_colload
vcol col 0 0.6

.dc vcol 0.3 1.2 0.01

.meas dc sink_ua find par('-1e6*i(vcol)') at=0.6
.meas dc low_ua find par('-1e6*i(vcol)') at=0.4
.meas dc high_ua find par('-1e6*i(vcol)') at=1.1
.meas dc sink_rout_mohm param='0.7/(high_ua - low_ua)'
.end
