* row sequencer in Icarus through d_cosim, with its bridges
* dac levels follow the deck's vdd parameter, the supply of the corner
* use one instance a deck, because a second Icarus instance crashes ngspice

.subckt plucol_seq_x vdd vss clk en test mode1 mode0 sel load rst_b p1e p1 p2 p1l p2l tlo thi strobe

* the first node of each list is bit 4 of in and bit 10 of out
ain [%vd(clk vss) %vd(en vss) %vd(test vss) %vd(mode1 vss) %vd(mode0 vss)] [clk_d en_d test_d mode1_d mode0_d]
+ plucol_seq_adc
aseq [clk_d en_d test_d mode1_d mode0_d]
+ [sel_d load_d rst_b_d p1e_d p1_d p2_d p1l_d p2l_d tlo_d thi_d strobe_d] plucol_seq_vvp
aout [sel_d load_d rst_b_d p1e_d p1_d p2_d p1l_d p2l_d tlo_d thi_d strobe_d]
+ [%vd(sel vss) %vd(load vss) %vd(rst_b vss) %vd(p1e vss) %vd(p1 vss) %vd(p2 vss) %vd(p1l vss) %vd(p2l vss)
+ %vd(tlo vss) %vd(thi vss) %vd(strobe vss)]
+ plucol_seq_dac

.model plucol_seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
.model plucol_seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/plucol_seq_cosim.vvp"] delay=0.1n
.model plucol_seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n

.ends plucol_seq_x
