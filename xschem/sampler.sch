v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=pin1 lab=vin}
C {devices/iopin.sym} -400 -280 0 0 {name=pin2 lab=inn}
C {devices/iopin.sym} -400 -260 0 0 {name=pin3 lab=out}
C {devices/ipin.sym} -400 -240 0 0 {name=pin4 lab=p1}
C {devices/ipin.sym} -400 -220 0 0 {name=pin5 lab=p1b}
C {devices/ipin.sym} -400 -200 0 0 {name=pin6 lab=p1a}
C {devices/ipin.sym} -400 -180 0 0 {name=pin7 lab=p1ab}
C {devices/ipin.sym} -400 -160 0 0 {name=pin8 lab=p2}
C {devices/ipin.sym} -400 -140 0 0 {name=pin9 lab=p2b}
C {devices/iopin.sym} -400 -120 0 0 {name=pin10 lab=vdd}
C {devices/iopin.sym} -400 -100 0 0 {name=pin11 lab=vss}
T {cs 1 pf, five 0.2 pf unit cells shared with cc and load} 0 -280 0 0 0.2 0.2 {}
T {top plate c0 on inn, least parasitic on plate b} 0 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -180 0 0 {name=CS1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {unit cell, one fifth of cs} -20 -125 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -210 0 0 {name=l1 lab=inn}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l2 lab=a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -180 0 0 {name=CS2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {unit cell, one fifth of cs} 180 -125 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 -210 0 0 {name=l3 lab=inn}
C {devices/lab_pin.sym} 200 -150 0 0 {name=l4 lab=a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -180 0 0 {name=CS3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {unit cell, one fifth of cs} 380 -125 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -210 0 0 {name=l5 lab=inn}
C {devices/lab_pin.sym} 400 -150 0 0 {name=l6 lab=a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -180 0 0 {name=CS4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {unit cell, one fifth of cs} 580 -125 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -210 0 0 {name=l7 lab=inn}
C {devices/lab_pin.sym} 600 -150 0 0 {name=l8 lab=a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -180 0 0 {name=CS5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {unit cell, one fifth of cs} 780 -125 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 -210 0 0 {name=l9 lab=inn}
C {devices/lab_pin.sym} 800 -150 0 0 {name=l10 lab=a}
T {s1 vin to a, p1} -60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MS1N L=0.15 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l11 lab=p1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l12 lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=l13 lab=vin}
C {devices/lab_pin.sym} 20 0 0 0 {name=l14 lab=vss}
T {with the pfet, ron change under 70 ohm at ss_cold} -40 45 0 0 0.2 0.2 {}
T {plate a on the drain, fewer strips} -40 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MS1P L=0.35 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l15 lab=p1b}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l16 lab=vin}
C {devices/lab_pin.sym} 420 30 0 0 {name=l17 lab=a}
C {devices/lab_pin.sym} 420 0 0 0 {name=l18 lab=vdd}
T {4x the nfet, mid-range ron peak} 360 45 0 0 0.2 0.2 {}
T {s3 a to out, p2} -60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MS3N L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l19 lab=p2}
C {devices/lab_pin.sym} 20 170 0 0 {name=l20 lab=a}
C {devices/lab_pin.sym} 20 230 0 0 {name=l21 lab=out}
C {devices/lab_pin.sym} 20 200 0 0 {name=l22 lab=vss}
T {sized from the s3 pole, 265 ps} -40 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=MS3P L=0.35 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 200 0 0 {name=l23 lab=p2b}
C {devices/lab_pin.sym} 420 170 0 0 {name=l24 lab=out}
C {devices/lab_pin.sym} 420 230 0 0 {name=l25 lab=a}
C {devices/lab_pin.sym} 420 200 0 0 {name=l26 lab=vdd}
T {2x the nfet, s3 pole, plate a on the drain} 360 245 0 0 0.2 0.2 {}
T {s2 inn to out, p1a} -60 330 0 0 0.2 0.2 {}
T {lvt, 2.2 um where nfet_01v8 needs 3 um, less junction on plate b} -60 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MS2N L=0.15 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 400 0 0 {name=l27 lab=p1a}
C {devices/lab_pin.sym} 20 370 0 0 {name=l28 lab=inn}
C {devices/lab_pin.sym} 20 430 0 0 {name=l29 lab=out}
C {devices/lab_pin.sym} 20 400 0 0 {name=l30 lab=vss}
T {small for injection, ron2 0.73k at ss_cold} -40 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=MS2P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 400 0 0 {name=l31 lab=p1ab}
C {devices/lab_pin.sym} 420 370 0 0 {name=l32 lab=inn}
C {devices/lab_pin.sym} 420 430 0 0 {name=l33 lab=out}
C {devices/lab_pin.sym} 420 400 0 0 {name=l34 lab=vdd}
T {minimum, nearly off at 0.5 v, tg pair only} 360 445 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 200 0 0 {name=CWA m=1 value=15f}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l35 lab=a}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l36 lab=vss}
C {devices/capa.sym} 1000 400 0 0 {name=CWB m=1 value=5f}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l37 lab=inn}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l38 lab=vss}
T {estimated wire and bottom-plate load on a until layout} 1040 180 0 0 0.2 0.2 {}
T {estimated wire and bottom-plate load on inn until layout} 1040 380 0 0 0.2 0.2 {}
T {plain capacitors, the kit has no wire-load element and the mim model no plate parasitic} 960 120 0 0 0.2 0.2 {}
