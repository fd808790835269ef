v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comp source, five units, a copy of M7 at 312 uA} -40 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M7c_1 L=1 W=50 nf=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l1 lab=vbp}
C {devices/lab_pin.sym} 20 -430 2 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -370 2 0 {name=l3 lab=c}
C {devices/lab_pin.sym} 20 -400 2 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M7c_2 L=1 W=50 nf=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 220 -430 2 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 220 -370 2 0 {name=l7 lab=c}
C {devices/lab_pin.sym} 220 -400 2 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M7c_3 L=1 W=50 nf=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 420 -430 2 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 420 -370 2 0 {name=l11 lab=c}
C {devices/lab_pin.sym} 420 -400 2 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M7c_4 L=1 W=50 nf=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 620 -430 2 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 620 -370 2 0 {name=l15 lab=c}
C {devices/lab_pin.sym} 620 -400 2 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M7c_5 L=1 W=50 nf=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 820 -430 2 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 820 -370 2 0 {name=l19 lab=c}
C {devices/lab_pin.sym} 820 -400 2 0 {name=l20 lab=vdd}
T {comp driver, four units, a copy of M6} -40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M6c_1 L=0.5 W=16 nf=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l33 lab=n1}
C {devices/lab_pin.sym} 20 170 2 0 {name=l34 lab=c}
C {devices/lab_pin.sym} 20 230 2 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 200 2 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M6c_2 L=0.5 W=16 nf=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 200 0 0 {name=l37 lab=n1}
C {devices/lab_pin.sym} 220 170 2 0 {name=l38 lab=c}
C {devices/lab_pin.sym} 220 230 2 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 220 200 2 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M6c_3 L=0.5 W=16 nf=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 200 0 0 {name=l41 lab=n1}
C {devices/lab_pin.sym} 420 170 2 0 {name=l42 lab=c}
C {devices/lab_pin.sym} 420 230 2 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 420 200 2 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=M6c_4 L=0.5 W=16 nf=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 200 0 0 {name=l45 lab=n1}
C {devices/lab_pin.sym} 620 170 2 0 {name=l46 lab=c}
C {devices/lab_pin.sym} 620 230 2 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 620 200 2 0 {name=l48 lab=vss}
T {Cc, twenty-five MIM units, the 2 pF load and Cl together; top plate on n1} -40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -30 0 0 {name=Cc_1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -60 2 0 {name=l65 lab=n1}
C {devices/lab_pin.sym} 0 0 2 0 {name=l66 lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -30 0 0 {name=Cc_2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -60 2 0 {name=l67 lab=n1}
C {devices/lab_pin.sym} 100 0 2 0 {name=l68 lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -30 0 0 {name=Cc_3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -60 2 0 {name=l69 lab=n1}
C {devices/lab_pin.sym} 200 0 2 0 {name=l70 lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -30 0 0 {name=Cc_4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -60 2 0 {name=l71 lab=n1}
C {devices/lab_pin.sym} 300 0 2 0 {name=l72 lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -30 0 0 {name=Cc_5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -60 2 0 {name=l73 lab=n1}
C {devices/lab_pin.sym} 400 0 2 0 {name=l74 lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -30 0 0 {name=Cc_6 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -60 2 0 {name=l75 lab=n1}
C {devices/lab_pin.sym} 500 0 2 0 {name=l76 lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -30 0 0 {name=Cc_7 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -60 2 0 {name=l77 lab=n1}
C {devices/lab_pin.sym} 600 0 2 0 {name=l78 lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -30 0 0 {name=Cc_8 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -60 2 0 {name=l79 lab=n1}
C {devices/lab_pin.sym} 700 0 2 0 {name=l80 lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -30 0 0 {name=Cc_9 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -60 2 0 {name=l81 lab=n1}
C {devices/lab_pin.sym} 800 0 2 0 {name=l82 lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -30 0 0 {name=Cc_10 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -60 2 0 {name=l83 lab=n1}
C {devices/lab_pin.sym} 900 0 2 0 {name=l84 lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -30 0 0 {name=Cc_11 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -60 2 0 {name=l85 lab=n1}
C {devices/lab_pin.sym} 1000 0 2 0 {name=l86 lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -30 0 0 {name=Cc_12 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -60 2 0 {name=l87 lab=n1}
C {devices/lab_pin.sym} 1100 0 2 0 {name=l88 lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -30 0 0 {name=Cc_13 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -60 2 0 {name=l89 lab=n1}
C {devices/lab_pin.sym} 1200 0 2 0 {name=l90 lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -30 0 0 {name=Cc_14 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -60 2 0 {name=l91 lab=n1}
C {devices/lab_pin.sym} 1300 0 2 0 {name=l92 lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -30 0 0 {name=Cc_15 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -60 2 0 {name=l93 lab=n1}
C {devices/lab_pin.sym} 1400 0 2 0 {name=l94 lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -30 0 0 {name=Cc_16 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -60 2 0 {name=l95 lab=n1}
C {devices/lab_pin.sym} 1500 0 2 0 {name=l96 lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -30 0 0 {name=Cc_17 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -60 2 0 {name=l97 lab=n1}
C {devices/lab_pin.sym} 1600 0 2 0 {name=l98 lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -30 0 0 {name=Cc_18 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -60 2 0 {name=l99 lab=n1}
C {devices/lab_pin.sym} 1700 0 2 0 {name=l100 lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -30 0 0 {name=Cc_19 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -60 2 0 {name=l101 lab=n1}
C {devices/lab_pin.sym} 1800 0 2 0 {name=l102 lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -30 0 0 {name=Cc_20 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -60 2 0 {name=l103 lab=n1}
C {devices/lab_pin.sym} 1900 0 2 0 {name=l104 lab=z}
T {Rz, two units in parallel, about 1/gm6c, cancels the Miller zero} 2060 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 -30 0 0 {name=Rz_1 L=6.8 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -60 2 0 {name=l105 lab=z}
C {devices/lab_pin.sym} 2100 0 2 0 {name=l106 lab=c}
C {devices/lab_pin.sym} 2080 -30 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2200 -30 0 0 {name=Rz_2 L=6.8 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 -60 2 0 {name=l108 lab=z}
C {devices/lab_pin.sym} 2200 0 2 0 {name=l109 lab=c}
C {devices/lab_pin.sym} 2180 -30 0 0 {name=l110 lab=vss}
T {Rd, 2.4 kOhm, so 2.07 kOhm at ff and 2.71 kOhm at ss, damps any c to vout difference} 2360 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2400 -30 0 0 {name=Rd L=9.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -60 2 0 {name=l111 lab=c}
C {devices/lab_pin.sym} 2400 0 2 0 {name=l112 lab=out}
C {devices/lab_pin.sym} 2380 -30 0 0 {name=l113 lab=vss}
T {replica Cs, five MIM units, Cs at N = 1} -40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 570 0 0 {name=Csr_1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 540 2 0 {name=l114 lab=br}
C {devices/lab_pin.sym} 0 600 2 0 {name=l115 lab=ar}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 570 0 0 {name=Csr_2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 540 2 0 {name=l116 lab=br}
C {devices/lab_pin.sym} 100 600 2 0 {name=l117 lab=ar}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 570 0 0 {name=Csr_3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 540 2 0 {name=l118 lab=br}
C {devices/lab_pin.sym} 200 600 2 0 {name=l119 lab=ar}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 570 0 0 {name=Csr_4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 540 2 0 {name=l120 lab=br}
C {devices/lab_pin.sym} 300 600 2 0 {name=l121 lab=ar}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 570 0 0 {name=Csr_5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 540 2 0 {name=l122 lab=br}
C {devices/lab_pin.sym} 400 600 2 0 {name=l123 lab=ar}
T {S1r, a copy of S1, plate A prime on the drains} -40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=M1rn_1 L=0.15 W=100 nf=10 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 800 0 0 {name=l134 lab=p1}
C {devices/lab_pin.sym} 20 770 2 0 {name=l135 lab=ar}
C {devices/lab_pin.sym} 20 830 2 0 {name=l136 lab=vin}
C {devices/lab_pin.sym} 20 800 2 0 {name=l137 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 800 0 0 {name=M1rp_1 L=0.35 W=400 nf=40 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 800 0 0 {name=l138 lab=p1b}
C {devices/lab_pin.sym} 220 770 2 0 {name=l139 lab=vin}
C {devices/lab_pin.sym} 220 830 2 0 {name=l140 lab=ar}
C {devices/lab_pin.sym} 220 800 2 0 {name=l141 lab=vdd}
T {S3r, a copy of S3, plate A prime on the drains} -40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=M3rn_1 L=0.15 W=40 nf=8 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l150 lab=p2}
C {devices/lab_pin.sym} 20 970 2 0 {name=l151 lab=ar}
C {devices/lab_pin.sym} 20 1030 2 0 {name=l152 lab=c}
C {devices/lab_pin.sym} 20 1000 2 0 {name=l153 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1000 0 0 {name=M3rp_1 L=0.35 W=80 nf=16 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l154 lab=p2b}
C {devices/lab_pin.sym} 220 970 2 0 {name=l155 lab=c}
C {devices/lab_pin.sym} 220 1030 2 0 {name=l156 lab=ar}
C {devices/lab_pin.sym} 220 1000 2 0 {name=l157 lab=vdd}
T {S2r, a copy of S2} -40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=M2rn_1 L=0.15 W=2.2 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l166 lab=p1a}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l167 lab=br}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l168 lab=c}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l169 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1200 0 0 {name=M2rp_1 L=0.35 W=0.42 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l170 lab=p1ab}
C {devices/lab_pin.sym} 220 1170 2 0 {name=l171 lab=br}
C {devices/lab_pin.sym} 220 1230 2 0 {name=l172 lab=c}
C {devices/lab_pin.sym} 220 1200 2 0 {name=l173 lab=vdd}
T {C_B copy, one gate unit on plate B prime} -40 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1400 0 0 {name=MBr_1 L=1 W=6 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l182 lab=br}
C {devices/lab_pin.sym} 20 1370 2 0 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 20 1430 2 0 {name=l184 lab=vdd}
C {devices/lab_pin.sym} 20 1400 2 0 {name=l185 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 370 0 0 {name=Cc_21 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 340 2 0 {name=l300 lab=n1}
C {devices/lab_pin.sym} 0 400 2 0 {name=l301 lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 370 0 0 {name=Cc_22 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 340 2 0 {name=l302 lab=n1}
C {devices/lab_pin.sym} 100 400 2 0 {name=l303 lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 370 0 0 {name=Cc_23 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 340 2 0 {name=l304 lab=n1}
C {devices/lab_pin.sym} 200 400 2 0 {name=l305 lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 370 0 0 {name=Cc_24 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 340 2 0 {name=l306 lab=n1}
C {devices/lab_pin.sym} 300 400 2 0 {name=l307 lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 370 0 0 {name=Cc_25 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 340 2 0 {name=l308 lab=n1}
C {devices/lab_pin.sym} 400 400 2 0 {name=l309 lab=z}
T {Cl, fifteen MIM units from vout to vss, so that Cc matches the whole load} -40 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1670 0 0 {name=Cl_1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1640 2 0 {name=l310 lab=out}
C {devices/lab_pin.sym} 0 1700 2 0 {name=l311 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1670 0 0 {name=Cl_2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1640 2 0 {name=l312 lab=out}
C {devices/lab_pin.sym} 100 1700 2 0 {name=l313 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1670 0 0 {name=Cl_3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1640 2 0 {name=l314 lab=out}
C {devices/lab_pin.sym} 200 1700 2 0 {name=l315 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1670 0 0 {name=Cl_4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1640 2 0 {name=l316 lab=out}
C {devices/lab_pin.sym} 300 1700 2 0 {name=l317 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1670 0 0 {name=Cl_5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1640 2 0 {name=l318 lab=out}
C {devices/lab_pin.sym} 400 1700 2 0 {name=l319 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1670 0 0 {name=Cl_6 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1640 2 0 {name=l320 lab=out}
C {devices/lab_pin.sym} 500 1700 2 0 {name=l321 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1670 0 0 {name=Cl_7 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1640 2 0 {name=l322 lab=out}
C {devices/lab_pin.sym} 600 1700 2 0 {name=l323 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1670 0 0 {name=Cl_8 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1640 2 0 {name=l324 lab=out}
C {devices/lab_pin.sym} 700 1700 2 0 {name=l325 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1670 0 0 {name=Cl_9 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1640 2 0 {name=l326 lab=out}
C {devices/lab_pin.sym} 800 1700 2 0 {name=l327 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1670 0 0 {name=Cl_10 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1640 2 0 {name=l328 lab=out}
C {devices/lab_pin.sym} 900 1700 2 0 {name=l329 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1670 0 0 {name=Cl_11 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1640 2 0 {name=l330 lab=out}
C {devices/lab_pin.sym} 1000 1700 2 0 {name=l331 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1670 0 0 {name=Cl_12 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1640 2 0 {name=l332 lab=out}
C {devices/lab_pin.sym} 1100 1700 2 0 {name=l333 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1670 0 0 {name=Cl_13 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1640 2 0 {name=l334 lab=out}
C {devices/lab_pin.sym} 1200 1700 2 0 {name=l335 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1670 0 0 {name=Cl_14 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1640 2 0 {name=l336 lab=out}
C {devices/lab_pin.sym} 1300 1700 2 0 {name=l337 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1670 0 0 {name=Cl_15 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1640 2 0 {name=l338 lab=out}
C {devices/lab_pin.sym} 1400 1700 2 0 {name=l339 lab=vss}
C {devices/ipin.sym} -300 -500 0 0 {name=p1 lab=n1}
C {devices/iopin.sym} -300 -470 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -300 -440 0 0 {name=p3 lab=vin}
C {devices/ipin.sym} -300 -410 0 0 {name=p4 lab=vbp}
C {devices/ipin.sym} -300 -380 0 0 {name=p5 lab=p1}
C {devices/ipin.sym} -300 -350 0 0 {name=p6 lab=p1b}
C {devices/ipin.sym} -300 -320 0 0 {name=p7 lab=p1a}
C {devices/ipin.sym} -300 -290 0 0 {name=p8 lab=p1ab}
C {devices/ipin.sym} -300 -260 0 0 {name=p9 lab=p2}
C {devices/ipin.sym} -300 -230 0 0 {name=p10 lab=p2b}
C {devices/iopin.sym} -300 -200 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -300 -170 0 0 {name=p12 lab=vss}
