* plucol column readout channel, top level
* the row sequencer is co-simulated logic (benches/include/plucol_seq.inc), the rest is transistors

.subckt plucol_channel vdd vss ibias row_bias vref vtlo vthi clk en test mode1 mode0 col pd out

xseq vdd vss clk en test mode1 mode0 sel_logic load rst_logic p1e p1 p2 p1l p2l tlo thi strobe plucol_seq_x

* row driver, select and reset
xseln1 sel_n sel_logic vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselp1 sel_n sel_logic vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xseln2 sel sel_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselp2 sel sel_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrstn1 rst_n rst_logic vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstp1 rst_n rst_logic vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrstn2 rst_b rst_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstp2 rst_b rst_n rst_limit vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reset release edge
* The pull-up is limited to about 0.15 uA, a copy of the row driver's bias current, and the
* line carries 34 fF, so rst_b rises in about 0.3 us. The reset pfet then turns off slowly and
* its channel charge drains to vdd, which keeps the release step near 6 mV and lets the column
* settle before the photodiode floats. A 40 ns edge left a 20 mV step at fast_hot, and a still
* faster one left the photodiode 41 mV above vdd, from where it leaked back through the reset pfet.
xrowreference row_bias row_bias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrstsource rst_limit row_bias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrstcap vss rst_b vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* row lines, wire estimate
csel sel vss 5f
crst rst_b vss 5f

xpixel vdd vss rst_b sel pd col plucol_pixel
xcolumn vdd vss ibias en vref vtlo vthi tlo thi load p1e p1 p2 p1l p2l col out plucol_column

.ends plucol_channel
