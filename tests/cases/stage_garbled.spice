* capacitor with a value that is no number
.subckt plucol_sc vdd vss col sum out vref p1e p1 p2
C0 sum p1e_b about
.ends
