* plucol_sc as an extraction writes it, devices renumbered
.subckt plucol_other sum p1e_b out vdd
X9 sum p1e_b out vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
.ends
.subckt plucol_sc vdd vss col sum out vref p1e p1 p2
X0 out p1e_b sum vdd sky130_fd_pr__pfet_01v8 ad=1.16p pd=8.58u as=1.16p ps=8.58u w=4 l=0.15
X1 out p1e_buf out vdd sky130_fd_pr__pfet_01v8 ad=0.58p pd=4.58u as=0.58p ps=4.58u w=2 l=0.15
X2 plate p2_buf out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X3 sum out vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
X4 sum col sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
C0 sum p1e_b 0.042f
C1 p1e_buf sum 35a
C2 SUM p2_b 1.5e-17
C3 sum out 0.31f
C4 sum vss 12.5f
C5 p1_b col 0.2f
+
.ends
