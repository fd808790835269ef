amp_core alone, open-loop DC gain with the output servoed to 0.9 V
.include ../build/netlist/amp_core.spice
.include fixture.spice

vdd vdd 0 {vdd}
vref vref 0 dc 0.5 ac 0.5
vin vin 0 0.9

* hold state, phases static
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1a p1a 0 0
vp1ab p1ab 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

* bias from kit devices on bench currents: vbp from one diode-connected
* output unit at its 50 uA, vbnc from a diode as in bias_mirror, vbpc
* about 0.2 V from a poly resistor, low enough to leave M1 saturated
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=40 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
ibp vbp 0 50u
xbnc vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
ibnc vdd vbnc 10u
xbpc vbpc 0 0 sky130_fd_pr__res_high_po W=0.35 L=21 mult=1 m=1
ibpc vdd vbpc 10u

xcore vref inn vout vin vbp vbnc vbpc p1 p1b p1a p1ab p2 p2b vdd 0 amp_core
xload vout 0 adc_load

* dc servo on inn: vout - vshift at dc, open at ac
lservo vout servo 1e6
vshift servo inn 0.4

* inn driven against vref through a large capacitor
cdrive inn drive 1
vdrive drive 0 dc 0 ac -0.5

.control
set num_threads=1
save vout inn vref vbp vbnc vbpc xcore.n1 xcore.xota.tail xcore.xota.d1
op
alter vshift dc = 1.3 - v(vout)
op
if abs(v(vout) - 0.9) > 2e-3
  echo error: servo missed vout 0.9 V
  quit 1
end
print v(vbp) v(vbnc) v(vbpc) v(xcore.n1) v(xcore.xota.tail) v(xcore.xota.d1) v(inn)
ac dec 10 1 1e3
let open = mag(v(vout) / (v(vref) - v(inn)))
let gain = db(open[0])
echo gain_db = $&gain
.endc
.end
