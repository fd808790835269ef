v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -700 0 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -700 40 0 0 {name=p2 lab=en}
C {devices/opin.sym} -700 80 0 0 {name=p3 lab=p1}
C {devices/opin.sym} -700 120 0 0 {name=p4 lab=p1b}
C {devices/opin.sym} -700 160 0 0 {name=p5 lab=p1a}
C {devices/opin.sym} -700 200 0 0 {name=p6 lab=p1ab}
C {devices/opin.sym} -700 240 0 0 {name=p7 lab=p2}
C {devices/opin.sym} -700 280 0 0 {name=p8 lab=p2b}
C {devices/iopin.sym} -700 320 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -700 360 0 0 {name=p10 lab=vss}
T {clk inverter} -60 -150 0 0 0.3 0.3 {}
T {clk high is track} -60 -110 0 0 0.2 0.2 {}
T {2x nmos, balanced edges} 140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=clk_n}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {minimum, light load} 140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l5 lab=clk}
C {devices/lab_pin.sym} 20 170 0 1 {name=l6 lab=clk_n}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {track request} 540 -150 0 0 0.3 0.3 {}
T {en low forces track} 540 -110 0 0 0.2 0.2 {}
T {no state kept} 540 -85 0 0 0.2 0.2 {}
T {parallel, 1.5x minimum} 740 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP2 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l9 lab=clk_n}
C {devices/lab_pin.sym} 620 30 0 1 {name=l10 lab=track_req}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
T {parallel, 1.5x minimum} 740 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MP3 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 200 0 0 {name=l13 lab=en}
C {devices/lab_pin.sym} 620 230 0 1 {name=l14 lab=track_req}
C {devices/lab_pin.sym} 620 170 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 620 200 0 1 {name=l16 lab=vdd}
T {series pair, 1.5x minimum} 740 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MN3 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 400 0 0 {name=l17 lab=clk_n}
C {devices/lab_pin.sym} 620 370 0 1 {name=l18 lab=track_req}
C {devices/lab_pin.sym} 620 430 0 1 {name=l19 lab=track_stack1}
C {devices/lab_pin.sym} 620 400 0 1 {name=l20 lab=vss}
T {series pair, 1.5x minimum} 740 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MN2 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 600 0 0 {name=l21 lab=en}
C {devices/lab_pin.sym} 620 570 0 1 {name=l22 lab=track_stack1}
C {devices/lab_pin.sym} 620 630 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 600 0 1 {name=l24 lab=vss}
T {p1 request} 1140 -150 0 0 0.3 0.3 {}
T {parallel, 1.5x minimum} 1340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP4 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l25 lab=p2_clear}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l26 lab=p1_go_n}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 lab=vdd}
T {parallel, 1.5x minimum} 1340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MP5 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l29 lab=track_req}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l30 lab=p1_go_n}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l32 lab=vdd}
T {series pair, 1.5x minimum} 1340 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MN5 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l33 lab=p2_clear}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l34 lab=p1_go_n}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l35 lab=p1_stack1}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l36 lab=vss}
T {series pair, 1.5x minimum} 1340 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MN4 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l37 lab=track_req}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l38 lab=p1_stack1}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l40 lab=vss}
T {p2 request} 1740 -150 0 0 0.3 0.3 {}
T {parallel, 1.5x minimum} 1940 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP6 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l41 lab=p1_clear}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l42 lab=p2_go_n}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l44 lab=vdd}
T {parallel, 1.5x minimum} 1940 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MP7 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l45 lab=clk_n}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l46 lab=p2_go_n}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l48 lab=vdd}
T {parallel, 1.5x minimum} 1940 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MP8 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l49 lab=en}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l50 lab=p2_go_n}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l52 lab=vdd}
T {series triple, 2x minimum} 1940 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MN8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l53 lab=p1_clear}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l54 lab=p2_go_n}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l55 lab=p2_stack2}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l56 lab=vss}
T {series triple, 2x minimum} 1940 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MN7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l57 lab=clk_n}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l58 lab=p2_stack2}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l59 lab=p2_stack1}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l60 lab=vss}
T {series triple, 2x minimum} 1940 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MN6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l61 lab=en}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l62 lab=p2_stack1}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l64 lab=vss}
T {p1a source} 2340 -150 0 0 0.3 0.3 {}
T {no gap or lead delay} 2340 -110 0 0 0.2 0.2 {}
T {fast rise into pass gate} 2540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MP9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l65 lab=p1_go_n}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l66 lab=p1a_src}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l68 lab=vdd}
T {minimum, falling edge not timed} 2540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l69 lab=p1_go_n}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l70 lab=p1a_src}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l72 lab=vss}
T {p1 source, late fall} 2940 -150 0 0 0.3 0.3 {}
T {lead delays only p1 falling} 2940 -110 0 0 0.2 0.2 {}
T {rises with p1a source} 3140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MP10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l73 lab=p1_late}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l74 lab=p1_src}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l76 lab=vdd}
T {rises with p1a source} 3140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 200 0 0 {name=MP11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l77 lab=p1_go_n}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l78 lab=p1_src}
C {devices/lab_pin.sym} 3020 170 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l80 lab=vdd}
T {series pair, 1.5x minimum} 3140 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 400 0 0 {name=MN11 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l81 lab=p1_late}
C {devices/lab_pin.sym} 3020 370 0 1 {name=l82 lab=p1_src}
C {devices/lab_pin.sym} 3020 430 0 1 {name=l83 lab=p1_src_stack1}
C {devices/lab_pin.sym} 3020 400 0 1 {name=l84 lab=vss}
T {series pair, 1.5x minimum} 3140 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 600 0 0 {name=MN10 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l85 lab=p1_go_n}
C {devices/lab_pin.sym} 3020 570 0 1 {name=l86 lab=p1_src_stack1}
C {devices/lab_pin.sym} 3020 630 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 3020 600 0 1 {name=l88 lab=vss}
T {p2 source} 3540 -150 0 0 0.3 0.3 {}
T {fast rise into pass gate} 3740 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MP12 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l89 lab=p2_go_n}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l90 lab=p2_src}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l92 lab=vdd}
T {minimum, falling edge not timed} 3740 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 200 0 0 {name=MN12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 200 0 0 {name=l93 lab=p2_go_n}
C {devices/lab_pin.sym} 3620 170 0 1 {name=l94 lab=p2_src}
C {devices/lab_pin.sym} 3620 230 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 3620 200 0 1 {name=l96 lab=vss}
T {p1 to p2 gap slow stage} -60 1250 0 0 0.3 0.3 {}
T {delays p1b feedback} -60 1290 0 0 0.2 0.2 {}
T {minimum, resets between edges} 140 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MP13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l97 lab=p1b}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l98 lab=p1_clear_n}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l100 lab=vdd}
T {long channel sets non-overlap} 140 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MN13 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l101 lab=p1b}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l102 lab=p1_clear_n}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l104 lab=vss}
T {gate load sets non-overlap} 140 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MN14 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l105 lab=p1_clear_n}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l108 lab=vss}
T {p1 to p2 gap restore} 540 1250 0 0 0.3 0.3 {}
T {2x nmos, balanced edges} 740 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=MP14 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l109 lab=p1_clear_n}
C {devices/lab_pin.sym} 620 1430 0 1 {name=l110 lab=p1_clear}
C {devices/lab_pin.sym} 620 1370 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 620 1400 0 1 {name=l112 lab=vdd}
T {minimum, light load} 740 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=MN15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l113 lab=p1_clear_n}
C {devices/lab_pin.sym} 620 1570 0 1 {name=l114 lab=p1_clear}
C {devices/lab_pin.sym} 620 1630 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 620 1600 0 1 {name=l116 lab=vss}
T {p2 to p1 gap slow stage} 1140 1250 0 0 0.3 0.3 {}
T {delays p2b feedback} 1140 1290 0 0 0.2 0.2 {}
T {minimum, resets between edges} 1340 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1400 0 0 {name=MP15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l117 lab=p2b}
C {devices/lab_pin.sym} 1220 1430 0 1 {name=l118 lab=p2_clear_n}
C {devices/lab_pin.sym} 1220 1370 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 1220 1400 0 1 {name=l120 lab=vdd}
T {long channel sets non-overlap} 1340 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=MN16 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l121 lab=p2b}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=l122 lab=p2_clear_n}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1220 1600 0 1 {name=l124 lab=vss}
T {gate load sets non-overlap} 1340 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=MN17 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l125 lab=p2_clear_n}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l128 lab=vss}
T {p2 to p1 gap restore} 1740 1250 0 0 0.3 0.3 {}
T {2x nmos, balanced edges} 1940 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1400 0 0 {name=MP16 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l129 lab=p2_clear_n}
C {devices/lab_pin.sym} 1820 1430 0 1 {name=l130 lab=p2_clear}
C {devices/lab_pin.sym} 1820 1370 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 1820 1400 0 1 {name=l132 lab=vdd}
T {minimum, light load} 1940 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1600 0 0 {name=MN18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l133 lab=p2_clear_n}
C {devices/lab_pin.sym} 1820 1570 0 1 {name=l134 lab=p2_clear}
C {devices/lab_pin.sym} 1820 1630 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1820 1600 0 1 {name=l136 lab=vss}
T {p1a lead slow stage} 2340 1250 0 0 0.3 0.3 {}
T {minimum, resets between edges} 2540 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1400 0 0 {name=MP17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 1400 0 0 {name=l137 lab=p1_go_n}
C {devices/lab_pin.sym} 2420 1430 0 1 {name=l138 lab=p1_late_n}
C {devices/lab_pin.sym} 2420 1370 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 2420 1400 0 1 {name=l140 lab=vdd}
T {long channel sets p1a lead} 2540 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1600 0 0 {name=MN19 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 1600 0 0 {name=l141 lab=p1_go_n}
C {devices/lab_pin.sym} 2420 1570 0 1 {name=l142 lab=p1_late_n}
C {devices/lab_pin.sym} 2420 1630 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 2420 1600 0 1 {name=l144 lab=vss}
T {gate load sets p1a lead} 2540 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1800 0 0 {name=MN20 L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 1800 0 0 {name=l145 lab=p1_late_n}
C {devices/lab_pin.sym} 2420 1770 0 1 {name=l146 lab=vss}
C {devices/lab_pin.sym} 2420 1830 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 2420 1800 0 1 {name=l148 lab=vss}
T {p1a lead restore} 2940 1250 0 0 0.3 0.3 {}
T {2x nmos, balanced edges} 3140 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1400 0 0 {name=MP18 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 1400 0 0 {name=l149 lab=p1_late_n}
C {devices/lab_pin.sym} 3020 1430 0 1 {name=l150 lab=p1_late}
C {devices/lab_pin.sym} 3020 1370 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 3020 1400 0 1 {name=l152 lab=vdd}
T {minimum, light load} 3140 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1600 0 0 {name=MN21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 1600 0 0 {name=l153 lab=p1_late_n}
C {devices/lab_pin.sym} 3020 1570 0 1 {name=l154 lab=p1_late}
C {devices/lab_pin.sym} 3020 1630 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 3020 1600 0 1 {name=l156 lab=vss}
T {p1a predriver} -60 2250 0 0 0.3 0.3 {}
T {2x nmos, balanced edges} 140 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MP19 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l157 lab=p1a_src}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l158 lab=p1a_pre}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l160 lab=vdd}
T {drives 8 um driver gate} 140 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=MN22 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l161 lab=p1a_src}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l162 lab=p1a_pre}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l164 lab=vss}
T {p1ab matching pass gate} 540 2250 0 0 0.3 0.3 {}
T {fast rise, complement skew} 740 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2400 0 0 {name=MP20 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l165 lab=vss}
C {devices/lab_pin.sym} 620 2430 0 1 {name=l166 lab=p1a_pass}
C {devices/lab_pin.sym} 620 2370 0 1 {name=l167 lab=p1a_src}
C {devices/lab_pin.sym} 620 2400 0 1 {name=l168 lab=vdd}
T {delay equal to predriver} 740 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2600 0 0 {name=MN23 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2600 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 620 2570 0 1 {name=l170 lab=p1a_pass}
C {devices/lab_pin.sym} 620 2630 0 1 {name=l171 lab=p1a_src}
C {devices/lab_pin.sym} 620 2600 0 1 {name=l172 lab=vss}
T {p1a driver} 1140 2250 0 0 0.3 0.3 {}
T {0.4 ns edge into 70 fF} 1340 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2400 0 0 {name=MP21 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l173 lab=p1a_pre}
C {devices/lab_pin.sym} 1220 2430 0 1 {name=l174 lab=p1a}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 1220 2400 0 1 {name=l176 lab=vdd}
T {0.3 ns edge into 70 fF} 1340 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2600 0 0 {name=MN24 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2600 0 0 {name=l177 lab=p1a_pre}
C {devices/lab_pin.sym} 1220 2570 0 1 {name=l178 lab=p1a}
C {devices/lab_pin.sym} 1220 2630 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 1220 2600 0 1 {name=l180 lab=vss}
T {p1ab driver} 1740 2250 0 0 0.3 0.3 {}
T {same as p1a driver} 1940 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2400 0 0 {name=MP22 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l181 lab=p1a_pass}
C {devices/lab_pin.sym} 1820 2430 0 1 {name=l182 lab=p1ab}
C {devices/lab_pin.sym} 1820 2370 0 1 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 1820 2400 0 1 {name=l184 lab=vdd}
T {same as p1a driver} 1940 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2600 0 0 {name=MN25 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 2600 0 0 {name=l185 lab=p1a_pass}
C {devices/lab_pin.sym} 1820 2570 0 1 {name=l186 lab=p1ab}
C {devices/lab_pin.sym} 1820 2630 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1820 2600 0 1 {name=l188 lab=vss}
T {p1 predriver} 2340 2250 0 0 0.3 0.3 {}
T {2x nmos, balanced edges} 2540 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2400 0 0 {name=MP23 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 2400 0 0 {name=l189 lab=p1_pass}
C {devices/lab_pin.sym} 2420 2430 0 1 {name=l190 lab=p1_pre}
C {devices/lab_pin.sym} 2420 2370 0 1 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 2420 2400 0 1 {name=l192 lab=vdd}
T {drives 27 um driver gate} 2540 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2600 0 0 {name=MN26 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 2600 0 0 {name=l193 lab=p1_pass}
C {devices/lab_pin.sym} 2420 2570 0 1 {name=l194 lab=p1_pre}
C {devices/lab_pin.sym} 2420 2630 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 2420 2600 0 1 {name=l196 lab=vss}
T {p1 matching pass gate} 2940 2250 0 0 0.3 0.3 {}
T {fast rise, complement skew} 3140 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2400 0 0 {name=MP24 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 2400 0 0 {name=l197 lab=vss}
C {devices/lab_pin.sym} 3020 2430 0 1 {name=l198 lab=p1_pass}
C {devices/lab_pin.sym} 3020 2370 0 1 {name=l199 lab=p1_src}
C {devices/lab_pin.sym} 3020 2400 0 1 {name=l200 lab=vdd}
T {delay of one p1b stage} 3140 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2600 0 0 {name=MN27 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 2600 0 0 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 3020 2570 0 1 {name=l202 lab=p1_pass}
C {devices/lab_pin.sym} 3020 2630 0 1 {name=l203 lab=p1_src}
C {devices/lab_pin.sym} 3020 2600 0 1 {name=l204 lab=vss}
T {p1 driver} 3540 2250 0 0 0.3 0.3 {}
T {0.5 pF of s1 nmos gates} 3740 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 2400 0 0 {name=MP25 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 2400 0 0 {name=l205 lab=p1_pre}
C {devices/lab_pin.sym} 3620 2430 0 1 {name=l206 lab=p1}
C {devices/lab_pin.sym} 3620 2370 0 1 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 3620 2400 0 1 {name=l208 lab=vdd}
T {a third of the pmos} 3740 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 2600 0 0 {name=MN28 L=0.15 W=7 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 2600 0 0 {name=l209 lab=p1_pre}
C {devices/lab_pin.sym} 3620 2570 0 1 {name=l210 lab=p1}
C {devices/lab_pin.sym} 3620 2630 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 3620 2600 0 1 {name=l212 lab=vss}
T {p1b driver} 4140 2250 0 0 0.3 0.3 {}
T {3.4 pF of s1 pmos gates} 4340 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 2400 0 0 {name=MP26 L=0.15 W=120 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4180 2400 0 0 {name=l213 lab=p1b_pre}
C {devices/lab_pin.sym} 4220 2430 0 1 {name=l214 lab=p1b}
C {devices/lab_pin.sym} 4220 2370 0 1 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 4220 2400 0 1 {name=l216 lab=vdd}
T {a third of the pmos} 4340 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 2600 0 0 {name=MN29 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4180 2600 0 0 {name=l217 lab=p1b_pre}
C {devices/lab_pin.sym} 4220 2570 0 1 {name=l218 lab=p1b}
C {devices/lab_pin.sym} 4220 2630 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 4220 2600 0 1 {name=l220 lab=vss}
T {p2 predriver} 4740 2250 0 0 0.3 0.3 {}
T {2x nmos, balanced edges} 4940 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 2400 0 0 {name=MP27 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4780 2400 0 0 {name=l221 lab=p2_pass}
C {devices/lab_pin.sym} 4820 2430 0 1 {name=l222 lab=p2_pre}
C {devices/lab_pin.sym} 4820 2370 0 1 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 4820 2400 0 1 {name=l224 lab=vdd}
T {drives 13 um driver gate} 4940 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 2600 0 0 {name=MN30 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4780 2600 0 0 {name=l225 lab=p2_pass}
C {devices/lab_pin.sym} 4820 2570 0 1 {name=l226 lab=p2_pre}
C {devices/lab_pin.sym} 4820 2630 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 4820 2600 0 1 {name=l228 lab=vss}
T {p2 matching pass gate} 5340 2250 0 0 0.3 0.3 {}
T {fast rise, complement skew} 5540 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 2400 0 0 {name=MP28 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5380 2400 0 0 {name=l229 lab=vss}
C {devices/lab_pin.sym} 5420 2430 0 1 {name=l230 lab=p2_pass}
C {devices/lab_pin.sym} 5420 2370 0 1 {name=l231 lab=p2_src}
C {devices/lab_pin.sym} 5420 2400 0 1 {name=l232 lab=vdd}
T {delay of one p2b stage} 5540 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 2600 0 0 {name=MN31 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5380 2600 0 0 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 5420 2570 0 1 {name=l234 lab=p2_pass}
C {devices/lab_pin.sym} 5420 2630 0 1 {name=l235 lab=p2_src}
C {devices/lab_pin.sym} 5420 2600 0 1 {name=l236 lab=vss}
T {p2 driver} 5940 2250 0 0 0.3 0.3 {}
T {0.23 pF of s3 nmos gates} 6140 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6000 2400 0 0 {name=MP29 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5980 2400 0 0 {name=l237 lab=p2_pre}
C {devices/lab_pin.sym} 6020 2430 0 1 {name=l238 lab=p2}
C {devices/lab_pin.sym} 6020 2370 0 1 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 6020 2400 0 1 {name=l240 lab=vdd}
T {a third of the pmos} 6140 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 2600 0 0 {name=MN32 L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5980 2600 0 0 {name=l241 lab=p2_pre}
C {devices/lab_pin.sym} 6020 2570 0 1 {name=l242 lab=p2}
C {devices/lab_pin.sym} 6020 2630 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 6020 2600 0 1 {name=l244 lab=vss}
T {p2b driver} 6540 2250 0 0 0.3 0.3 {}
T {0.72 pF of s3 pmos gates} 6740 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6600 2400 0 0 {name=MP30 L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6580 2400 0 0 {name=l245 lab=p2b_pre}
C {devices/lab_pin.sym} 6620 2430 0 1 {name=l246 lab=p2b}
C {devices/lab_pin.sym} 6620 2370 0 1 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 6620 2400 0 1 {name=l248 lab=vdd}
T {a third of the pmos} 6740 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6600 2600 0 0 {name=MN33 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6580 2600 0 0 {name=l249 lab=p2b_pre}
C {devices/lab_pin.sym} 6620 2570 0 1 {name=l250 lab=p2b}
C {devices/lab_pin.sym} 6620 2630 0 1 {name=l251 lab=vss}
C {devices/lab_pin.sym} 6620 2600 0 1 {name=l252 lab=vss}
T {p1b first stage} 2340 3250 0 0 0.3 0.3 {}
T {2.4x nmos, balanced edges} 2540 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 3400 0 0 {name=MP31 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 3400 0 0 {name=l253 lab=p1_src}
C {devices/lab_pin.sym} 2420 3430 0 1 {name=l254 lab=p1b_first}
C {devices/lab_pin.sym} 2420 3370 0 1 {name=l255 lab=vdd}
C {devices/lab_pin.sym} 2420 3400 0 1 {name=l256 lab=vdd}
T {drives 40 um predriver gate} 2540 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 3600 0 0 {name=MN34 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 3600 0 0 {name=l257 lab=p1_src}
C {devices/lab_pin.sym} 2420 3570 0 1 {name=l258 lab=p1b_first}
C {devices/lab_pin.sym} 2420 3630 0 1 {name=l259 lab=vss}
C {devices/lab_pin.sym} 2420 3600 0 1 {name=l260 lab=vss}
T {p1b predriver} 2940 3250 0 0 0.3 0.3 {}
T {fanout 5 into the driver} 3140 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 3400 0 0 {name=MP32 L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 3400 0 0 {name=l261 lab=p1b_first}
C {devices/lab_pin.sym} 3020 3430 0 1 {name=l262 lab=p1b_pre}
C {devices/lab_pin.sym} 3020 3370 0 1 {name=l263 lab=vdd}
C {devices/lab_pin.sym} 3020 3400 0 1 {name=l264 lab=vdd}
T {a third of the pmos} 3140 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 3600 0 0 {name=MN35 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 3600 0 0 {name=l265 lab=p1b_first}
C {devices/lab_pin.sym} 3020 3570 0 1 {name=l266 lab=p1b_pre}
C {devices/lab_pin.sym} 3020 3630 0 1 {name=l267 lab=vss}
C {devices/lab_pin.sym} 3020 3600 0 1 {name=l268 lab=vss}
T {p2b first stage} 4740 3250 0 0 0.3 0.3 {}
T {2.5x nmos, balanced edges} 4940 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 3400 0 0 {name=MP33 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4780 3400 0 0 {name=l269 lab=p2_src}
C {devices/lab_pin.sym} 4820 3430 0 1 {name=l270 lab=p2b_first}
C {devices/lab_pin.sym} 4820 3370 0 1 {name=l271 lab=vdd}
C {devices/lab_pin.sym} 4820 3400 0 1 {name=l272 lab=vdd}
T {drives 12 um predriver gate} 4940 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 3600 0 0 {name=MN36 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4780 3600 0 0 {name=l273 lab=p2_src}
C {devices/lab_pin.sym} 4820 3570 0 1 {name=l274 lab=p2b_first}
C {devices/lab_pin.sym} 4820 3630 0 1 {name=l275 lab=vss}
C {devices/lab_pin.sym} 4820 3600 0 1 {name=l276 lab=vss}
T {p2b predriver} 5340 3250 0 0 0.3 0.3 {}
T {fanout 3 into the driver} 5540 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 3400 0 0 {name=MP34 L=0.15 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5380 3400 0 0 {name=l277 lab=p2b_first}
C {devices/lab_pin.sym} 5420 3430 0 1 {name=l278 lab=p2b_pre}
C {devices/lab_pin.sym} 5420 3370 0 1 {name=l279 lab=vdd}
C {devices/lab_pin.sym} 5420 3400 0 1 {name=l280 lab=vdd}
T {a third of the pmos} 5540 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 3600 0 0 {name=MN37 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5380 3600 0 0 {name=l281 lab=p2b_first}
C {devices/lab_pin.sym} 5420 3570 0 1 {name=l282 lab=p2b_pre}
C {devices/lab_pin.sym} 5420 3630 0 1 {name=l283 lab=vss}
C {devices/lab_pin.sym} 5420 3600 0 1 {name=l284 lab=vss}
