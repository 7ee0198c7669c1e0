plucol read noise estimate, .noise in both phases plus the sampled kT/C

vdd vdd 0 {vdd}
vss vss 0 0
vvref vref_source 0 1.2
rvref vref_source vref 200
cvref vref 0 20p
vhigh high 0 {vdd}
vlow low 0 0

* reset phase: OTA in unity feedback through S1, noise frozen on the summing node
ibias_a vdd ibias_a 5u
xbias_a vdd vss ibias_a high vbn_a vbnc_a vbp_a vbpc_a plucol_bias
xota_a vdd vss vref sum_a out_a vbn_a vbnc_a vbp_a vbpc_a plucol_ota
xsc_a vdd vss col_a sum_a out_a vref high high low low low plucol_sc
vcol_a col_a 0 dc 0.9 ac 1
cadc_a out_a 0 2p

* column line: dark pixel follower and its cascoded load
ibias_b vdd ibias_b 5u
xbias_b vdd vss ibias_b high vbn_b vbnc_b vbp_b vbpc_b plucol_bias
vpd_b pd_b 0 dc {vdd - 0.05} ac 1
xpixel_b vdd vss high high pd_b col_b plucol_pixel
xload_b vdd vss col_b vbn_b vbnc_b high plucol_colload
ccol_b col_b 0 1.5p

* amplify phase: Cf across the OTA; 100 GOhm sets the floating summing node's level
ibias_c vdd ibias_c 5u
xbias_c vdd vss ibias_c high vbn_c vbnc_c vbp_c vbpc_c plucol_bias
xota_c vdd vss vref sum_c out_c vbn_c vbnc_c vbp_c vbpc_c plucol_ota
xsc_c vdd vss col_c sum_c out_c vref low low high low low plucol_sc
vcol_c col_c 0 dc 0.9 ac 1
cadc_c out_c 0 2p
rdc_c sum_c out_c 100g

* reset level read with the reset on: the pfet holds the photodiode, whose kT/C is frozen
* at the release; the column sees the held node through the follower
ibias_d vdd ibias_d 5u
xbias_d vdd vss ibias_d high vbn_d vbnc_d vbp_d vbpc_d plucol_bias
xphotodiode_d vss pd_d sky130_fd_pr__diode_pw2nd_05v5 area=10.51 perim=12
vrst_d rst_d 0 dc 0 ac 1
xpixel_d vdd vss rst_d high pd_d col_d plucol_pixel
xload_d vdd vss col_d vbn_d vbnc_d high plucol_colload
ccol_d col_d 0 1.5p

* low gain and dual mode, reset phase: Cf2 at vref beside Cf
ibias_e vdd ibias_e 5u
xbias_e vdd vss ibias_e high vbn_e vbnc_e vbp_e vbpc_e plucol_bias
xota_e vdd vss vref sum_e out_e vbn_e vbnc_e vbp_e vbpc_e plucol_ota
xsc_e vdd vss col_e sum_e out_e vref high high low high low plucol_sc
vcol_e col_e 0 dc 0.9 ac 1
cadc_e out_e 0 2p

* low gain, amplify phase: Cf and Cf2 across the OTA
ibias_f vdd ibias_f 5u
xbias_f vdd vss ibias_f high vbn_f vbnc_f vbp_f vbpc_f plucol_bias
xota_f vdd vss vref sum_f out_f vbn_f vbnc_f vbp_f vbpc_f plucol_ota
xsc_f vdd vss col_f sum_f out_f vref low low high low high plucol_sc
vcol_f col_f 0 dc 0.9 ac 1
cadc_f out_f 0 2p
rdc_f sum_f out_f 100g

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
noise v(sum_a) vcol_a dec 40 100 1g 1
print all > noise_reset_parts.txt
setplot noise1
wrdata noise_reset.dat onoise_spectrum
noise v(col_b) vpd_b dec 40 100 1g
setplot noise3
wrdata noise_column.dat onoise_spectrum inoise_spectrum
noise v(out_c) vcol_c dec 40 100 1g
setplot noise5
wrdata noise_amplify.dat onoise_spectrum
noise v(pd_d) vrst_d dec 40 100 100g
setplot noise7
wrdata noise_release.dat onoise_spectrum
noise v(col_d) vrst_d dec 40 100 1g
setplot noise9
wrdata noise_reset_on.dat onoise_spectrum
noise v(sum_e) vcol_e dec 40 100 1g 1
print all > noise_reset_low_parts.txt
setplot noise11
wrdata noise_reset_low.dat onoise_spectrum
noise v(out_f) vcol_f dec 40 100 1g
setplot noise13
wrdata noise_amplify_low.dat onoise_spectrum
.endc
.end
