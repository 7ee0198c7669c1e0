* stage and OTA with Cf2's units left as dummies, for the capacitor reader
.subckt plucol_sc vdd vss col sum out vref p1e p1 p2
X0 sum plate sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X2 sum col sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X7 sum col sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X11 col sum sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X21 sum col sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X9 reset_load vss sky130_fd_pr__cap_mim_m3_1 l=27.24 w=27.24
X12 vss vss sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
Cw9 col sum 2e-14
Cw21 out sum 7e-16
Cw30 sum plate 5e-16
Cw40 sum vss 3f
Cw41 p1e_b sum 1e-16
Cw42 col out 5e-15
X30 sum p1e_b out vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4
.ends
.subckt plucol_ota vdd vss inp inn out vbn vbnc vbp vbpc
Cw1 inn out 2e-16
Cw2 inn vss 4e-15
Cw3 inp out 1e-15
X5 out vss sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
.ends
