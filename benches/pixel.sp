plucol pixel follower step ratio from dark to full scale

.include benches/include/supplies.inc
vrst rstsrc 0 {vdd}
rrst rstsrc rst_b 1k
vsel selsrc 0 {vdd}
rsel selsrc sel 1k
vload loadsrc 0 {vdd}
rload loadsrc load 1k

* photodiode level swept down from the reset level through 10 kOhm
vstep stepsrc 0 0
vpd pdsrc stepsrc {vdd}
rpd pdsrc pd 10k

.include benches/include/photodiode.inc
xpix vdd vss rst_b sel pd col plucol_pixel
xload vdd vss col vbn vbnc load plucol_colload
ccol col vss 1.5p

* bias generator for the column load
ven en_source 0 {vdd}
ren en_source en 1k
xbias vdd vss ibias en vbn vbnc vbp vbpc plucol_bias

.control
dc vstep -0.30 0.0 0.05
let k = 0
while k < 6
  let s = (v(col)[k+1] - v(col)[k]) / (v(pd)[k+1] - v(pd)[k])
  echo "step_ratio = $&s"
  let k = k + 1
end
echo "column_dark_v = $&v(col)[6]"
.endc
.end
