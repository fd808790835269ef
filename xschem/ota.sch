v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail, four units of 5/4 the master, 250 uA for the slew into Cc} -40 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M5_1 L=1 W=50 nf=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l1 lab=vbp}
C {devices/lab_pin.sym} 20 -430 2 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -370 2 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 -400 2 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M5_2 L=1 W=50 nf=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 220 -430 2 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 220 -370 2 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 220 -400 2 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M5_3 L=1 W=50 nf=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 420 -430 2 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 420 -370 2 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 420 -400 2 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M5_4 L=1 W=50 nf=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 620 -430 2 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 620 -370 2 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 620 -400 2 0 {name=l16 lab=vdd}
T {lvt pair, its well at vdd for DC lifts the tail for the cascode, 80/0.5 keeps beta near 0.9} -40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M1 L=0.5 W=80 nf=16 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l17 lab=inp}
C {devices/lab_pin.sym} 20 -230 2 0 {name=l18 lab=tail}
C {devices/lab_pin.sym} 20 -170 2 0 {name=l19 lab=d1}
C {devices/lab_pin.sym} 20 -200 2 0 {name=l20 lab=well}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=M2 L=0.5 W=80 nf=16 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l21 lab=inn}
C {devices/lab_pin.sym} 420 -230 2 0 {name=l22 lab=tail}
C {devices/lab_pin.sym} 420 -170 2 0 {name=l23 lab=d2}
C {devices/lab_pin.sym} 420 -200 2 0 {name=l24 lab=well}
T {n1-side cascode for A1, wide for a low saturation voltage} 560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=M1c L=1 W=160 nf=32 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l25 lab=vbpc}
C {devices/lab_pin.sym} 620 -230 2 0 {name=l26 lab=d1}
C {devices/lab_pin.sym} 620 -170 2 0 {name=l27 lab=n1}
C {devices/lab_pin.sym} 620 -200 2 0 {name=l28 lab=d1}
T {mirror cascodes on vbnc} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M4c L=0.5 W=32 nf=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l29 lab=vbnc}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l30 lab=n1}
C {devices/lab_pin.sym} 20 30 2 0 {name=l31 lab=x4}
C {devices/lab_pin.sym} 20 0 2 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3c L=0.5 W=32 nf=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l33 lab=vbnc}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l34 lab=d2}
C {devices/lab_pin.sym} 420 30 2 0 {name=l35 lab=x3}
C {devices/lab_pin.sym} 420 0 2 0 {name=l36 lab=vss}
T {wide-swing mirror, wide for a low saturation voltage} -40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M4 L=2 W=32 nf=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l37 lab=d2}
C {devices/lab_pin.sym} 20 170 2 0 {name=l38 lab=x4}
C {devices/lab_pin.sym} 20 230 2 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 200 2 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M3 L=2 W=32 nf=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 200 0 0 {name=l41 lab=d2}
C {devices/lab_pin.sym} 420 170 2 0 {name=l42 lab=x3}
C {devices/lab_pin.sym} 420 230 2 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 420 200 2 0 {name=l44 lab=vss}
T {output source, five units of 5/4 the master, 312 uA to slew the load as fast as the tail slews Cc} 1360 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=M7_1 L=1 W=50 nf=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l45 lab=vbp}
C {devices/lab_pin.sym} 1420 -430 2 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1420 -370 2 0 {name=l47 lab=out}
C {devices/lab_pin.sym} 1420 -400 2 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=M7_2 L=1 W=50 nf=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l49 lab=vbp}
C {devices/lab_pin.sym} 1620 -430 2 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1620 -370 2 0 {name=l51 lab=out}
C {devices/lab_pin.sym} 1620 -400 2 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=M7_3 L=1 W=50 nf=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l53 lab=vbp}
C {devices/lab_pin.sym} 1820 -430 2 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1820 -370 2 0 {name=l55 lab=out}
C {devices/lab_pin.sym} 1820 -400 2 0 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=M7_4 L=1 W=50 nf=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l57 lab=vbp}
C {devices/lab_pin.sym} 2020 -430 2 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 2020 -370 2 0 {name=l59 lab=out}
C {devices/lab_pin.sym} 2020 -400 2 0 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -400 0 0 {name=M7_5 L=1 W=50 nf=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l957 lab=vbp}
C {devices/lab_pin.sym} 2220 -430 2 0 {name=l958 lab=vdd}
C {devices/lab_pin.sym} 2220 -370 2 0 {name=l959 lab=out}
C {devices/lab_pin.sym} 2220 -400 2 0 {name=l960 lab=vdd}
T {output driver, four units matched to M6c, wide so that n1 sits low} 1360 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=M6_1 L=0.5 W=16 nf=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l61 lab=n1}
C {devices/lab_pin.sym} 1420 170 2 0 {name=l62 lab=out}
C {devices/lab_pin.sym} 1420 230 2 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1420 200 2 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 200 0 0 {name=M6_2 L=0.5 W=16 nf=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l65 lab=n1}
C {devices/lab_pin.sym} 1620 170 2 0 {name=l66 lab=out}
C {devices/lab_pin.sym} 1620 230 2 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1620 200 2 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 200 0 0 {name=M6_3 L=0.5 W=16 nf=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l69 lab=n1}
C {devices/lab_pin.sym} 1820 170 2 0 {name=l70 lab=out}
C {devices/lab_pin.sym} 1820 230 2 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1820 200 2 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 200 0 0 {name=M6_4 L=0.5 W=16 nf=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l73 lab=n1}
C {devices/lab_pin.sym} 2020 170 2 0 {name=l74 lab=out}
C {devices/lab_pin.sym} 2020 230 2 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2020 200 2 0 {name=l76 lab=vss}
C {devices/ipin.sym} -300 -500 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -470 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -300 -440 0 0 {name=p3 lab=out}
C {devices/opin.sym} -300 -410 0 0 {name=p4 lab=n1}
C {devices/ipin.sym} -300 -380 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} -300 -350 0 0 {name=p6 lab=vbnc}
C {devices/ipin.sym} -300 -320 0 0 {name=p7 lab=vbpc}
C {devices/iopin.sym} -300 -290 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 -260 0 0 {name=p9 lab=vss}
T {well held near vdd while en is low, antiparallel diodes, gigaohms about zero bias} 760 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=MWD L=1 W=0.42 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l_MWD_g lab=well}
C {devices/lab_pin.sym} 820 -230 2 0 {name=l_MWD_s lab=vdd}
C {devices/lab_pin.sym} 820 -170 2 0 {name=l_MWD_d lab=well}
C {devices/lab_pin.sym} 820 -200 2 0 {name=l_MWD_b lab=well}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -200 0 0 {name=MWU L=1 W=0.42 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l_MWU_g lab=vdd}
C {devices/lab_pin.sym} 1020 -230 2 0 {name=l_MWU_s lab=well}
C {devices/lab_pin.sym} 1020 -170 2 0 {name=l_MWU_d lab=vdd}
C {devices/lab_pin.sym} 1020 -200 2 0 {name=l_MWU_b lab=well}
T {well divider at 100 kHz, three quarters on vdd and a quarter on the quiet inp:
the body effect then offsets the drains' move on vss about equally at ss_cold and ss_hot} 760 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 450 0 0 {name=Cwv_1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 420 2 0 {name=l_Cwv_1_t lab=well}
C {devices/lab_pin.sym} 800 480 2 0 {name=l_Cwv_1_b lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 450 0 0 {name=Cwv_2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 420 2 0 {name=l_Cwv_2_t lab=well}
C {devices/lab_pin.sym} 900 480 2 0 {name=l_Cwv_2_b lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 450 0 0 {name=Cwv_3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 420 2 0 {name=l_Cwv_3_t lab=well}
C {devices/lab_pin.sym} 1000 480 2 0 {name=l_Cwv_3_b lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 450 0 0 {name=Cwv_4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 420 2 0 {name=l_Cwv_4_t lab=well}
C {devices/lab_pin.sym} 1100 480 2 0 {name=l_Cwv_4_b lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 450 0 0 {name=Cwv_5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 420 2 0 {name=l_Cwv_5_t lab=well}
C {devices/lab_pin.sym} 1200 480 2 0 {name=l_Cwv_5_b lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 450 0 0 {name=Cwv_6 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 420 2 0 {name=l_Cwv_6_t lab=well}
C {devices/lab_pin.sym} 1300 480 2 0 {name=l_Cwv_6_b lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 450 0 0 {name=Cwv_7 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 420 2 0 {name=l_Cwv_7_t lab=well}
C {devices/lab_pin.sym} 1400 480 2 0 {name=l_Cwv_7_b lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 450 0 0 {name=Cwv_8 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 420 2 0 {name=l_Cwv_8_t lab=well}
C {devices/lab_pin.sym} 1500 480 2 0 {name=l_Cwv_8_b lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 450 0 0 {name=Cwv_9 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 420 2 0 {name=l_Cwv_9_t lab=well}
C {devices/lab_pin.sym} 1600 480 2 0 {name=l_Cwv_9_b lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 450 0 0 {name=Cwv_10 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 420 2 0 {name=l_Cwv_10_t lab=well}
C {devices/lab_pin.sym} 1700 480 2 0 {name=l_Cwv_10_b lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 650 0 0 {name=Cwq_1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 620 2 0 {name=l_Cwq_1_t lab=well}
C {devices/lab_pin.sym} 800 680 2 0 {name=l_Cwq_1_b lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 650 0 0 {name=Cwq_2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 620 2 0 {name=l_Cwq_2_t lab=well}
C {devices/lab_pin.sym} 900 680 2 0 {name=l_Cwq_2_b lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 650 0 0 {name=Cwq_3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 620 2 0 {name=l_Cwq_3_t lab=well}
C {devices/lab_pin.sym} 1000 680 2 0 {name=l_Cwq_3_b lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 650 0 0 {name=Cwq_4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 620 2 0 {name=l_Cwq_4_t lab=well}
C {devices/lab_pin.sym} 1100 680 2 0 {name=l_Cwq_4_b lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 650 0 0 {name=Cwq_5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 620 2 0 {name=l_Cwq_5_t lab=well}
C {devices/lab_pin.sym} 1200 680 2 0 {name=l_Cwq_5_b lab=inp}
T {well resistor while biased, about 7 MOhm at every corner:
three long devices on vbp, triode at a copy of the master's overdrive} 1160 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MWR_1 L=20 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l_MWR_1_g lab=vbp}
C {devices/lab_pin.sym} 1220 -230 2 0 {name=l_MWR_1_s lab=vdd}
C {devices/lab_pin.sym} 1220 -170 2 0 {name=l_MWR_1_d lab=chain1}
C {devices/lab_pin.sym} 1220 -200 2 0 {name=l_MWR_1_b lab=well}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MWR_2 L=20 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l_MWR_2_g lab=vbp}
C {devices/lab_pin.sym} 1420 -230 2 0 {name=l_MWR_2_s lab=chain1}
C {devices/lab_pin.sym} 1420 -170 2 0 {name=l_MWR_2_d lab=chain2}
C {devices/lab_pin.sym} 1420 -200 2 0 {name=l_MWR_2_b lab=well}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MWR_3 L=20 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l_MWR_3_g lab=vbp}
C {devices/lab_pin.sym} 1620 -230 2 0 {name=l_MWR_3_s lab=chain2}
C {devices/lab_pin.sym} 1620 -170 2 0 {name=l_MWR_3_d lab=well}
C {devices/lab_pin.sym} 1620 -200 2 0 {name=l_MWR_3_b lab=well}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 550 0 0 {name=Cwv_11 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 520 2 0 {name=l_Cwv_11_t lab=well}
C {devices/lab_pin.sym} 800 580 2 0 {name=l_Cwv_11_b lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 550 0 0 {name=Cwv_12 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 520 2 0 {name=l_Cwv_12_t lab=well}
C {devices/lab_pin.sym} 900 580 2 0 {name=l_Cwv_12_b lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 550 0 0 {name=Cwv_13 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 520 2 0 {name=l_Cwv_13_t lab=well}
C {devices/lab_pin.sym} 1000 580 2 0 {name=l_Cwv_13_b lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 550 0 0 {name=Cwv_14 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 520 2 0 {name=l_Cwv_14_t lab=well}
C {devices/lab_pin.sym} 1100 580 2 0 {name=l_Cwv_14_b lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 550 0 0 {name=Cwv_15 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 520 2 0 {name=l_Cwv_15_t lab=well}
C {devices/lab_pin.sym} 1200 580 2 0 {name=l_Cwv_15_b lab=vdd}
