* plucol column strip, one per column at a 20 um pitch
* Shared lines cross the strip at fixed heights, so strips abut without wiring. col enters at
* the array edge and out leaves at the far edge. The strip holds its own bias generator on its
* own 5 uA reference current.

.subckt plucol_column vdd vss ibias en vref vtlo vthi tlo thi load p1e p1 p2 p1l p2l col out
xinject vdd vss col vtlo vthi tlo thi plucol_inject
xload vdd vss col vbn vbnc load plucol_colload
xcore vdd vss col out vref p1e p1 p2 p1l p2l vbn vbnc vbp vbpc plucol_core
xbias vdd vss ibias en vbn vbnc vbp vbpc plucol_bias
.ends plucol_column
