plucol column strip, small-signal capacitance of each shared line in the reset phase of a pixel row

vdd vdd 0 {vdd}
vss vss 0 0
ibench vdd ibias 5u

* every shared line held by its own source, at its level in the reset phase
vline_vref vref 0 dc 1.2 ac 0
vline_vtlo vtlo 0 dc 0.7 ac 0
vline_vthi vthi 0 dc 0.9 ac 0
vline_en en 0 dc {vdd} ac 0
vline_load load 0 dc {vdd} ac 0
vline_p1e p1e 0 dc {vdd} ac 0
vline_p1 p1 0 dc {vdd} ac 0
vline_p2 p2 0 dc 0 ac 0
vline_tlo tlo 0 dc 0 ac 0
vline_thi thi 0 dc 0 ac 0

vcol col 0 1.0
cadc out 0 2p

xcolumn vdd vss ibias en vref vtlo vthi tlo thi load p1e p1 p2 col out plucol_column

.control
option numdgt=7
alter @vline_vref[acmag] = 1
ac lin 1 1meg 1meg
let vref_ff = -1e15 * imag(i(vline_vref)) / (2 * pi * 1e6)
print vref_ff
alter @vline_vref[acmag] = 0
alter @vline_vtlo[acmag] = 1
ac lin 1 1meg 1meg
let vtlo_ff = -1e15 * imag(i(vline_vtlo)) / (2 * pi * 1e6)
print vtlo_ff
alter @vline_vtlo[acmag] = 0
alter @vline_vthi[acmag] = 1
ac lin 1 1meg 1meg
let vthi_ff = -1e15 * imag(i(vline_vthi)) / (2 * pi * 1e6)
print vthi_ff
alter @vline_vthi[acmag] = 0
alter @vline_en[acmag] = 1
ac lin 1 1meg 1meg
let en_ff = -1e15 * imag(i(vline_en)) / (2 * pi * 1e6)
print en_ff
let control_line_ff = en_ff
print control_line_ff
alter @vline_en[acmag] = 0
alter @vline_load[acmag] = 1
ac lin 1 1meg 1meg
let load_ff = -1e15 * imag(i(vline_load)) / (2 * pi * 1e6)
print load_ff
let control_line_ff = load_ff
print control_line_ff
alter @vline_load[acmag] = 0
alter @vline_p1e[acmag] = 1
ac lin 1 1meg 1meg
let p1e_ff = -1e15 * imag(i(vline_p1e)) / (2 * pi * 1e6)
print p1e_ff
let control_line_ff = p1e_ff
print control_line_ff
alter @vline_p1e[acmag] = 0
alter @vline_p1[acmag] = 1
ac lin 1 1meg 1meg
let p1_ff = -1e15 * imag(i(vline_p1)) / (2 * pi * 1e6)
print p1_ff
let control_line_ff = p1_ff
print control_line_ff
alter @vline_p1[acmag] = 0
alter @vline_p2[acmag] = 1
ac lin 1 1meg 1meg
let p2_ff = -1e15 * imag(i(vline_p2)) / (2 * pi * 1e6)
print p2_ff
let control_line_ff = p2_ff
print control_line_ff
alter @vline_p2[acmag] = 0
alter @vline_tlo[acmag] = 1
ac lin 1 1meg 1meg
let tlo_ff = -1e15 * imag(i(vline_tlo)) / (2 * pi * 1e6)
print tlo_ff
let control_line_ff = tlo_ff
print control_line_ff
alter @vline_tlo[acmag] = 0
alter @vline_thi[acmag] = 1
ac lin 1 1meg 1meg
let thi_ff = -1e15 * imag(i(vline_thi)) / (2 * pi * 1e6)
print thi_ff
let control_line_ff = thi_ff
print control_line_ff
alter @vline_thi[acmag] = 0
.endc
.end
