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
vline_p1l p1l 0 dc {vdd} ac 0
vline_p2l p2l 0 dc 0 ac 0
vline_tlo tlo 0 dc 0 ac 0
vline_thi thi 0 dc 0 ac 0

vcol col 0 1.0
cadc out 0 2p

xcolumn vdd vss ibias en vref vtlo vthi tlo thi load p1e p1 p2 p1l p2l col out plucol_column

.control
option numdgt=7
foreach name vref vtlo vthi
  alter vline_$name acmag = 1
  ac lin 1 1meg 1meg
  let c = -1e15 * imag(i(vline_$name)) / (2 * pi * 1e6)
  echo {$name}_ff = $&c
  alter vline_$name acmag = 0
end

* the sequencer lines also under one name, for the row on the worst of them
foreach name en load p1e p1 p2 p1l p2l tlo thi
  alter vline_$name acmag = 1
  ac lin 1 1meg 1meg
  let c = -1e15 * imag(i(vline_$name)) / (2 * pi * 1e6)
  echo {$name}_ff = $&c
  echo control_line_ff = $&c
  alter vline_$name acmag = 0
end
.endc
.end
