* subcircuit cut short before its .ends
.subckt plucol_sc vdd vss col sum out vref p1e p1 p2
X0 out p1e_b sum vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
