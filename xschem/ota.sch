v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail, three master units, 150 uA} -40 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M5_1 L=1 W=40 nf=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l1 lab=vbp}
C {devices/lab_pin.sym} 20 -430 2 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -370 2 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 -400 2 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M5_2 L=1 W=40 nf=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 220 -430 2 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 220 -370 2 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 220 -400 2 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M5_3 L=1 W=40 nf=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 420 -430 2 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 420 -370 2 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 420 -400 2 0 {name=l12 lab=vdd}
T {lvt pair in its own well for headroom at 0.5 V,
L = 2 for first-stage gain at ff_hot, W for gm/Id near 7,
gate bootstrapped by the tail, so C_B stays near 30 fF} -40 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M1 L=2 W=80 nf=16 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l13 lab=inp}
C {devices/lab_pin.sym} 20 -230 2 0 {name=l14 lab=tail}
C {devices/lab_pin.sym} 20 -170 2 0 {name=l15 lab=n1}
C {devices/lab_pin.sym} 20 -200 2 0 {name=l16 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=M2 L=2 W=80 nf=16 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l17 lab=inn}
C {devices/lab_pin.sym} 420 -230 2 0 {name=l18 lab=tail}
C {devices/lab_pin.sym} 420 -170 2 0 {name=l19 lab=d2}
C {devices/lab_pin.sym} 420 -200 2 0 {name=l20 lab=tail}
T {mirror cascodes on vbnc} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M4c L=0.5 W=8 nf=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l21 lab=vbnc}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l22 lab=n1}
C {devices/lab_pin.sym} 20 30 2 0 {name=l23 lab=x4}
C {devices/lab_pin.sym} 20 0 2 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3c L=0.5 W=8 nf=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l25 lab=vbnc}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l26 lab=d2}
C {devices/lab_pin.sym} 420 30 2 0 {name=l27 lab=x3}
C {devices/lab_pin.sym} 420 0 2 0 {name=l28 lab=vss}
T {wide-swing mirror, lvt so that d2 sits at n1
and M1, M2 see equal V_SD (common-mode rejection)} -40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M4 L=1 W=12 nf=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l29 lab=d2}
C {devices/lab_pin.sym} 20 170 2 0 {name=l30 lab=x4}
C {devices/lab_pin.sym} 20 230 2 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 200 2 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M3 L=1 W=12 nf=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 200 0 0 {name=l33 lab=d2}
C {devices/lab_pin.sym} 420 170 2 0 {name=l34 lab=x3}
C {devices/lab_pin.sym} 420 230 2 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 420 200 2 0 {name=l36 lab=vss}
T {output source, five master units, 250 uA,
matched unit by unit to M7c} 760 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M7_1 L=1 W=40 nf=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l37 lab=vbp}
C {devices/lab_pin.sym} 820 -430 2 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 820 -370 2 0 {name=l39 lab=out}
C {devices/lab_pin.sym} 820 -400 2 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=M7_2 L=1 W=40 nf=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l41 lab=vbp}
C {devices/lab_pin.sym} 1020 -430 2 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1020 -370 2 0 {name=l43 lab=out}
C {devices/lab_pin.sym} 1020 -400 2 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=M7_3 L=1 W=40 nf=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l45 lab=vbp}
C {devices/lab_pin.sym} 1220 -430 2 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1220 -370 2 0 {name=l47 lab=out}
C {devices/lab_pin.sym} 1220 -400 2 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=M7_4 L=1 W=40 nf=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l49 lab=vbp}
C {devices/lab_pin.sym} 1420 -430 2 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1420 -370 2 0 {name=l51 lab=out}
C {devices/lab_pin.sym} 1420 -400 2 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=M7_5 L=1 W=40 nf=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l53 lab=vbp}
C {devices/lab_pin.sym} 1620 -430 2 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1620 -370 2 0 {name=l55 lab=out}
C {devices/lab_pin.sym} 1620 -400 2 0 {name=l56 lab=vdd}
T {output driver, four units matched to M6c,
L = 0.4 keeps R2 low for the doublet,
W = 8 lowers n1 for M1's V_SD at ff_hot} 760 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=M6_1 L=0.4 W=8 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 200 0 0 {name=l57 lab=n1}
C {devices/lab_pin.sym} 820 170 2 0 {name=l58 lab=out}
C {devices/lab_pin.sym} 820 230 2 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 820 200 2 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=M6_2 L=0.4 W=8 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 200 0 0 {name=l61 lab=n1}
C {devices/lab_pin.sym} 1020 170 2 0 {name=l62 lab=out}
C {devices/lab_pin.sym} 1020 230 2 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1020 200 2 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=M6_3 L=0.4 W=8 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l65 lab=n1}
C {devices/lab_pin.sym} 1220 170 2 0 {name=l66 lab=out}
C {devices/lab_pin.sym} 1220 230 2 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1220 200 2 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=M6_4 L=0.4 W=8 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l69 lab=n1}
C {devices/lab_pin.sym} 1420 170 2 0 {name=l70 lab=out}
C {devices/lab_pin.sym} 1420 230 2 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1420 200 2 0 {name=l72 lab=vss}
T {estimated wiring of vout until layout,
equal to the one on c} 760 -120 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 -60 0 0 {name=Cwire value=20f}
C {devices/lab_pin.sym} 800 -90 2 0 {name=l73 lab=out}
C {devices/lab_pin.sym} 800 -30 2 0 {name=l74 lab=vss}
C {devices/ipin.sym} -300 -500 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -470 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -300 -440 0 0 {name=p3 lab=out}
C {devices/opin.sym} -300 -410 0 0 {name=p4 lab=n1}
C {devices/ipin.sym} -300 -380 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} -300 -350 0 0 {name=p6 lab=vbnc}
C {devices/iopin.sym} -300 -320 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 -290 0 0 {name=p8 lab=vss}
