* plucol_core flattened as an extraction writes it
.subckt plucol_core vdd vss col out vref p1e p1 p2 p1l p2l vbn vbnc vbp vbpc
X0 out xsc_p1e_b sum vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
X1 out xsc_p1e_buf out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
X2 xsc_p1e_b p1e vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 xsc_p1_b p1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 xsc_p1_buf xsc_p1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 xsc_p2_b p2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X6 xsc_p2_buf xsc_p2_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X7 xsc_p1e_buf xsc_p1e_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X8 xsc_p1l_b p1l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 xsc_p1l_buf xsc_p1l_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X10 xsc_p2l_b p2l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X11 xsc_p2l_buf xsc_p2l_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 sum xsc_p1e_b 0.06f
C1 xsc_p2_buf sum 0.03f
C2 sum out 0.4f
C3 p1 sum 0.01f
C4 sum vss 20f
C5 xsc_p2l_b sum 0.02f
C6 sum p1l 0.005f
.ends
