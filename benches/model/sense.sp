plucol sense node capacitance and follower gain against the photodiode level

.include benches/include/supplies.inc
vrst rstsrc 0 {vdd}
rrst rstsrc rst_b 1k
vsel selsrc 0 {vdd}
rsel selsrc sel 1k
vload loadsrc 0 {vdd}
rload loadsrc load 1k

* photodiode node held by a source, so that its current gives the whole node's capacitance
vpd pd 0 dc {vdd} ac 1
.include benches/include/photodiode.inc
xpix vdd vss rst_b sel pd col plucol_pixel
xload vdd vss col vbn vbnc load plucol_colload
ccol col vss 1.5p

ven en_source 0 {vdd}
ren en_source en 1k
xbias vdd vss ibias en vbn vbnc vbp vbpc plucol_bias

.control
op
setplot const
let top = op1.v(vdd)
let k = 0
while k < 7
  let level = top - 0.05 * k
  alter vpd dc = $&level
  ac lin 1 100k 100k
  let c = -imag(i(vpd)) / (2 * pi * 1e5)
  let vcol = real(v(col))
  echo "sense_pd$&k = $&level"
  echo "sense_c$&k = $&c"
  echo "sense_col$&k = $&vcol"
  setplot const
  let k = k + 1
end
.endc
.end
