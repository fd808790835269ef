v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input cascode stack, 10 uA, long L
for mirror accuracy} -40 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MI2 L=1 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} 20 -230 2 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 -170 2 0 {name=l3 lab=nref}
C {devices/lab_pin.sym} 20 -200 2 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MI1 L=1 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l5 lab=nref}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l6 lab=nref}
C {devices/lab_pin.sym} 20 30 2 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 0 2 0 {name=l8 lab=vss}
T {five fingers of the input unit, 50 uA} 160 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MO2 L=1 W=10 nf=5 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l9 lab=iref}
C {devices/lab_pin.sym} 220 -230 2 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 220 -170 2 0 {name=l11 lab=mid}
C {devices/lab_pin.sym} 220 -200 2 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MO1 L=1 W=10 nf=5 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l13 lab=nref}
C {devices/lab_pin.sym} 220 -30 2 0 {name=l14 lab=mid}
C {devices/lab_pin.sym} 220 30 2 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 0 2 0 {name=l16 lab=vss}
T {PMOS master, the unit of M5, M7 and M7c} 160 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MPM L=1 W=40 nf=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 220 -430 2 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 220 -370 2 0 {name=l19 lab=vbp}
C {devices/lab_pin.sym} 220 -400 2 0 {name=l20 lab=vdd}
T {a fifth of the unit, 10 uA} 360 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MPV L=1 W=8 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l21 lab=vbp}
C {devices/lab_pin.sym} 420 -430 2 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 420 -370 2 0 {name=l23 lab=vbnc}
C {devices/lab_pin.sym} 420 -400 2 0 {name=l24 lab=vdd}
T {weak diode, vbnc one saturation
voltage above the mirror's V_GS} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNV L=2 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l25 lab=vbnc}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l26 lab=vbnc}
C {devices/lab_pin.sym} 420 30 2 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 0 2 0 {name=l28 lab=vss}
T {enable inverter, minimum size} 560 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MEP L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l29 lab=en}
C {devices/lab_pin.sym} 620 -430 2 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 620 -370 2 0 {name=l31 lab=enb}
C {devices/lab_pin.sym} 620 -400 2 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MEN L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l33 lab=en}
C {devices/lab_pin.sym} 620 -230 2 0 {name=l34 lab=enb}
C {devices/lab_pin.sym} 620 -170 2 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 620 -200 2 0 {name=l36 lab=vss}
T {shut-off switches while en is low,
the reference then flows to vss} 760 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MSP L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l37 lab=en}
C {devices/lab_pin.sym} 820 -430 2 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 820 -370 2 0 {name=l39 lab=vbp}
C {devices/lab_pin.sym} 820 -400 2 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MSN L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l41 lab=enb}
C {devices/lab_pin.sym} 820 -230 2 0 {name=l42 lab=nref}
C {devices/lab_pin.sym} 820 -170 2 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 820 -200 2 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MSC L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l45 lab=enb}
C {devices/lab_pin.sym} 1020 -230 2 0 {name=l46 lab=vbnc}
C {devices/lab_pin.sym} 1020 -170 2 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1020 -200 2 0 {name=l48 lab=vss}
C {devices/ipin.sym} -300 -500 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} -300 -470 0 0 {name=p2 lab=en}
C {devices/opin.sym} -300 -440 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} -300 -410 0 0 {name=p4 lab=vbnc}
C {devices/iopin.sym} -300 -380 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -350 0 0 {name=p6 lab=vss}
