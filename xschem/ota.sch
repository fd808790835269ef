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
T {lvt pair, bodies on vdd lift the tail for the cascode, 80/0.5 keeps beta near 0.9} -40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M1 L=0.5 W=80 nf=16 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l17 lab=inp}
C {devices/lab_pin.sym} 20 -230 2 0 {name=l18 lab=tail}
C {devices/lab_pin.sym} 20 -170 2 0 {name=l19 lab=d1}
C {devices/lab_pin.sym} 20 -200 2 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=M2 L=0.5 W=80 nf=16 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l21 lab=inn}
C {devices/lab_pin.sym} 420 -230 2 0 {name=l22 lab=tail}
C {devices/lab_pin.sym} 420 -170 2 0 {name=l23 lab=d2}
C {devices/lab_pin.sym} 420 -200 2 0 {name=l24 lab=vdd}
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
