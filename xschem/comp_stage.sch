v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comp source, five units, a copy of M7} -40 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M7c_1 L=1 W=40 nf=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l1 lab=vbp}
C {devices/lab_pin.sym} 20 -430 2 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -370 2 0 {name=l3 lab=c}
C {devices/lab_pin.sym} 20 -400 2 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M7c_2 L=1 W=40 nf=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 220 -430 2 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 220 -370 2 0 {name=l7 lab=c}
C {devices/lab_pin.sym} 220 -400 2 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M7c_3 L=1 W=40 nf=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 420 -430 2 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 420 -370 2 0 {name=l11 lab=c}
C {devices/lab_pin.sym} 420 -400 2 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M7c_4 L=1 W=40 nf=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 620 -430 2 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 620 -370 2 0 {name=l15 lab=c}
C {devices/lab_pin.sym} 620 -400 2 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M7c_5 L=1 W=40 nf=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 820 -430 2 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 820 -370 2 0 {name=l19 lab=c}
C {devices/lab_pin.sym} 820 -400 2 0 {name=l20 lab=vdd}
T {comp driver, four units, a copy of M6} -40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M6c_1 L=0.4 W=8 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l21 lab=n1}
C {devices/lab_pin.sym} 20 170 2 0 {name=l22 lab=c}
C {devices/lab_pin.sym} 20 230 2 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 200 2 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M6c_2 L=0.4 W=8 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 200 0 0 {name=l25 lab=n1}
C {devices/lab_pin.sym} 220 170 2 0 {name=l26 lab=c}
C {devices/lab_pin.sym} 220 230 2 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 220 200 2 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M6c_3 L=0.4 W=8 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 200 0 0 {name=l29 lab=n1}
C {devices/lab_pin.sym} 420 170 2 0 {name=l30 lab=c}
C {devices/lab_pin.sym} 420 230 2 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 420 200 2 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=M6c_4 L=0.4 W=8 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 200 0 0 {name=l33 lab=n1}
C {devices/lab_pin.sym} 620 170 2 0 {name=l34 lab=c}
C {devices/lab_pin.sym} 620 230 2 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 620 200 2 0 {name=l36 lab=vss}
T {Cc, ten MIM units, equal to the 2 pF load; top plate on n1, bottom on z} -40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -30 0 0 {name=Cc_1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -60 2 0 {name=l37 lab=n1}
C {devices/lab_pin.sym} 0 0 2 0 {name=l38 lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -30 0 0 {name=Cc_2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -60 2 0 {name=l39 lab=n1}
C {devices/lab_pin.sym} 100 0 2 0 {name=l40 lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -30 0 0 {name=Cc_3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -60 2 0 {name=l41 lab=n1}
C {devices/lab_pin.sym} 200 0 2 0 {name=l42 lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -30 0 0 {name=Cc_4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -60 2 0 {name=l43 lab=n1}
C {devices/lab_pin.sym} 300 0 2 0 {name=l44 lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -30 0 0 {name=Cc_5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -60 2 0 {name=l45 lab=n1}
C {devices/lab_pin.sym} 400 0 2 0 {name=l46 lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -30 0 0 {name=Cc_6 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -60 2 0 {name=l47 lab=n1}
C {devices/lab_pin.sym} 500 0 2 0 {name=l48 lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -30 0 0 {name=Cc_7 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -60 2 0 {name=l49 lab=n1}
C {devices/lab_pin.sym} 600 0 2 0 {name=l50 lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -30 0 0 {name=Cc_8 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -60 2 0 {name=l51 lab=n1}
C {devices/lab_pin.sym} 700 0 2 0 {name=l52 lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -30 0 0 {name=Cc_9 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -60 2 0 {name=l53 lab=n1}
C {devices/lab_pin.sym} 800 0 2 0 {name=l54 lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -30 0 0 {name=Cc_10 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -60 2 0 {name=l55 lab=n1}
C {devices/lab_pin.sym} 900 0 2 0 {name=l56 lab=z}
T {replica Cs, five MIM units as in the sampler} 1200 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -30 0 0 {name=Csr_1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -60 2 0 {name=l57 lab=br}
C {devices/lab_pin.sym} 1200 0 2 0 {name=l58 lab=ar}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -30 0 0 {name=Csr_2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -60 2 0 {name=l59 lab=br}
C {devices/lab_pin.sym} 1300 0 2 0 {name=l60 lab=ar}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -30 0 0 {name=Csr_3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -60 2 0 {name=l61 lab=br}
C {devices/lab_pin.sym} 1400 0 2 0 {name=l62 lab=ar}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -30 0 0 {name=Csr_4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -60 2 0 {name=l63 lab=br}
C {devices/lab_pin.sym} 1500 0 2 0 {name=l64 lab=ar}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -30 0 0 {name=Csr_5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -60 2 0 {name=l65 lab=br}
C {devices/lab_pin.sym} 1600 0 2 0 {name=l66 lab=ar}
T {S1r, copy of S1} 1160 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -400 0 0 {name=M1rn L=0.15 W=6 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l67 lab=p1}
C {devices/lab_pin.sym} 1220 -430 2 0 {name=l68 lab=vin}
C {devices/lab_pin.sym} 1220 -370 2 0 {name=l69 lab=ar}
C {devices/lab_pin.sym} 1220 -400 2 0 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -400 0 0 {name=M1rp L=0.35 W=12 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l71 lab=p1b}
C {devices/lab_pin.sym} 1420 -430 2 0 {name=l72 lab=vin}
C {devices/lab_pin.sym} 1420 -370 2 0 {name=l73 lab=ar}
C {devices/lab_pin.sym} 1420 -400 2 0 {name=l74 lab=vdd}
T {S3r, copy of S3} 1560 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -400 0 0 {name=M3rn L=0.15 W=6 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l75 lab=p2}
C {devices/lab_pin.sym} 1620 -430 2 0 {name=l76 lab=ar}
C {devices/lab_pin.sym} 1620 -370 2 0 {name=l77 lab=c}
C {devices/lab_pin.sym} 1620 -400 2 0 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -400 0 0 {name=M3rp L=0.35 W=12 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l79 lab=p2b}
C {devices/lab_pin.sym} 1820 -430 2 0 {name=l80 lab=ar}
C {devices/lab_pin.sym} 1820 -370 2 0 {name=l81 lab=c}
C {devices/lab_pin.sym} 1820 -400 2 0 {name=l82 lab=vdd}
T {S2r, copy of S2} 1160 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=M2rn L=0.15 W=2.2 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l83 lab=p1a}
C {devices/lab_pin.sym} 1220 170 2 0 {name=l84 lab=br}
C {devices/lab_pin.sym} 1220 230 2 0 {name=l85 lab=c}
C {devices/lab_pin.sym} 1220 200 2 0 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 200 0 0 {name=M2rp L=0.35 W=0.42 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l87 lab=p1ab}
C {devices/lab_pin.sym} 1420 170 2 0 {name=l88 lab=br}
C {devices/lab_pin.sym} 1420 230 2 0 {name=l89 lab=c}
C {devices/lab_pin.sym} 1420 200 2 0 {name=l90 lab=vdd}
T {C_B copy, lvt gate sized to plate B's
bootstrapped load, which centres k at tt} 1560 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 200 0 0 {name=MBr L=1 W=8 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l91 lab=br}
C {devices/lab_pin.sym} 1620 170 2 0 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 1620 230 2 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1620 200 2 0 {name=l94 lab=vdd}
T {estimated wiring until layout: c as on vout,
plates as in the sampler} 1960 -120 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 -60 0 0 {name=Cwire_c value=20f}
C {devices/lab_pin.sym} 2000 -90 2 0 {name=l95 lab=c}
C {devices/lab_pin.sym} 2000 -30 2 0 {name=l96 lab=vss}
C {devices/capa.sym} 2100 -60 0 0 {name=Cwire_ar value=15f}
C {devices/lab_pin.sym} 2100 -90 2 0 {name=l97 lab=ar}
C {devices/lab_pin.sym} 2100 -30 2 0 {name=l98 lab=vss}
C {devices/capa.sym} 2200 -60 0 0 {name=Cwire_br value=5f}
C {devices/lab_pin.sym} 2200 -90 2 0 {name=l99 lab=br}
C {devices/lab_pin.sym} 2200 -30 2 0 {name=l100 lab=vss}
T {Rz, cancels the Miller zero gm6c/Cc} 960 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 -30 0 0 {name=Rz L=5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -60 2 0 {name=l101 lab=z}
C {devices/lab_pin.sym} 1000 0 2 0 {name=l102 lab=c}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l103 lab=vss}
T {Rd, 3 kOhm, damps any c to vout difference} 1960 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 -400 0 0 {name=Rd L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -430 2 0 {name=l104 lab=c}
C {devices/lab_pin.sym} 2000 -370 2 0 {name=l105 lab=out}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l106 lab=vss}
C {devices/ipin.sym} -300 -500 0 0 {name=p1 lab=n1}
C {devices/iopin.sym} -300 -530 0 0 {name=p12 lab=out}
C {devices/ipin.sym} -300 -470 0 0 {name=p2 lab=vin}
C {devices/ipin.sym} -300 -440 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -300 -410 0 0 {name=p4 lab=p1}
C {devices/ipin.sym} -300 -380 0 0 {name=p5 lab=p1b}
C {devices/ipin.sym} -300 -350 0 0 {name=p6 lab=p1a}
C {devices/ipin.sym} -300 -320 0 0 {name=p7 lab=p1ab}
C {devices/ipin.sym} -300 -290 0 0 {name=p8 lab=p2}
C {devices/ipin.sym} -300 -260 0 0 {name=p9 lab=p2b}
C {devices/iopin.sym} -300 -230 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -300 -200 0 0 {name=p11 lab=vss}
