* stage and OTA with their summing-node parasitics, for the capacitor reader
.subckt plucol_sc vdd vss col sum out vref p1e p1 p2 p1l p2l
X0 sum plate sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X2 sum col sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X7 sum col sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X11 col sum sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X21 sum col sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X9 reset_load vss sky130_fd_pr__cap_mim_m3_1 l=27.24 w=27.24
X12 vss vss sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X40 sum plate2 sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X41 plate2 sum sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
Cw9 col sum 2e-14
Cw21 out sum 7e-16
Cw30 sum plate 5e-16
Cw31 plate2 sum 3e-16
Cw32 plate2 vss 2f
Cw33 out plate2 1.5e-15
Cw34 plate2 col 1.2f
Cw35 plate plate2 0.5f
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
