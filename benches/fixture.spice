* bench fixtures shared by the transient decks

* ADC sampling capacitor, ten unit cells as Cc is built
.subckt adc_load top bottom
xunit1 top bottom sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xunit2 top bottom sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xunit3 top bottom sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xunit4 top bottom sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xunit5 top bottom sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xunit6 top bottom sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xunit7 top bottom sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xunit8 top bottom sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xunit9 top bottom sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xunit10 top bottom sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
.ends adc_load

* sharp bench edge buffered by a pair of kit inverters
.subckt clock_driver source clk vdd vss
xfirst source vss vss vdd vdd middle sky130_fd_sc_hd__inv_2
xsecond middle vss vss vdd vdd clk sky130_fd_sc_hd__inv_2
.ends clock_driver
