* switches: sampler switch on-resistance
vdd vdd 0 {vdd}
vss vss 0 0
.include ../build/netlist/sampler.spice
.include ../build/netlist/bias_mirror.spice
.include ../build/netlist/ota.spice
.include ../build/netlist/comp_stage.spice
.include ../spice/amp_core.spice

xsampler vin inn out p1 p1b p1a p1ab p2 p2b vdd vss sampler

* signal level on both ends of the switches
vsig vin 0 0.9
vout out vin 0

* plate b at vref, s2 open
vinn inn 0 0.5
vp1a p1a 0 0
vp1ab p1ab 0 {vdd}

* static phases, one of s1 and s3 closed per sweep
.param s1on=1 s3on=0
vp1 p1 0 {s1on*vdd}
vp1b p1b 0 {(1-s1on)*vdd}
vp2 p2 0 {s3on*vdd}
vp2b p2b 0 {(1-s3on)*vdd}

* amplifier in hold with vout servoed to 1.3 V, for the headroom of M5, M7 and M7c
iref vdd iref 10u
ven en 0 {vdd}
vref vref 0 0.5
vsignal signal 0 1.3
rsource signal vin_amp 1k
xbias iref en vbp vbnc vbpc vdd vss bias_mirror
xcore vref inn_amp vout_amp vin_amp vbp vbnc vbpc p1 p1b p1a p1ab p2 p2b vdd vss amp_core
xsampler_amp vin_amp inn_amp vout_amp p1 p1b p1a p1ab p2 p2b vdd vss sampler
xload1 vout_amp 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
lservo vout_amp servo 1e6
vshift servo inn_amp 0.8

* replicas of one M5, M7 and M7c unit give their saturation voltages: the
* drawn core is simulated extracted, where devices are renumbered and their
* operating points cannot be read by name, so each replica takes its unit's
* gate and source and has its drain forced to the unit's drain voltage;
* the replicas must keep the units' size
xreplica5 drain5 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xreplica7 drain7 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xreplica7c drain7c vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
vdrain5 drain5 0 1
vdrain7 drain7 0 1
vdrain7c drain7c 0 1

* test current into plate a through an ammeter
itest 0 probe 1u
vprobe probe xsampler.a 0

.control
set num_threads=1
save v(vin) v(p1) v(p2) v(xsampler.a) i(vprobe)

* s1 alone
alterparam s1on=1
alterparam s3on=0
reset

* tighten tolerances after each reset, since the default reltol on a 1.3 v node
* admits errors near the 0.5 mV probe drop
option reltol=1e-6 vntol=1e-10 abstol=1e-15
dc vsig 0.5 1.3 0.01
let ron = (v(xsampler.a) - v(vin)) / i(vprobe)
let points = length(ron)
let phases = vecmin(v(p1) - v(p2))
let ron_s1_max_kohm = vecmax(ron) / 1000
let ron_s1_at_v = vecmax((ron ge vecmax(ron)) * v(vin))
let s1_valid = (points eq 81) and (phases gt 1) and (ron_s1_max_kohm gt 0) and (ron_s1_max_kohm lt 1000)
set s1_plot = $curplot

* s3 alone
alterparam s1on=0
alterparam s3on=1
reset
option reltol=1e-6 vntol=1e-10 abstol=1e-15
dc vsig 0.5 1.3 0.01
let ron = (v(xsampler.a) - v(vin)) / i(vprobe)
let points = length(ron)
let phases = vecmin(v(p2) - v(p1))
let ron_s3_max_kohm = vecmax(ron) / 1000
let ron_s3_at_v = vecmax((ron ge vecmax(ron)) * v(vin))
let s3_valid = (points eq 81) and (phases gt 1) and (ron_s3_max_kohm gt 0) and (ron_s3_max_kohm lt 1000)
set s3_plot = $curplot

* headroom in the s3 state, which is hold
op
alter vshift dc = 2.1 - v(vout_amp)
op
if abs(v(vout_amp) - 1.3) > 2e-3
  echo error: servo missed vout 1.3 V
  quit 1
end
alter vdrain5 dc = v(xcore.xota.tail)
alter vdrain7 dc = v(vout_amp)
alter vdrain7c dc = v(xcore.xcomp.c)
op
if abs(v(drain5) - v(xcore.xota.tail)) > 1e-4 or abs(v(drain7c) - v(xcore.xcomp.c)) > 1e-4
  echo error: switches: a replica drain is not at its unit's drain voltage
  quit 1
end
let tail_margin = @m.xreplica5.msky130_fd_pr__pfet_01v8[vds] - @m.xreplica5.msky130_fd_pr__pfet_01v8[vdsat]
let out_margin = @m.xreplica7.msky130_fd_pr__pfet_01v8[vds] - @m.xreplica7.msky130_fd_pr__pfet_01v8[vdsat]
let comp_margin = @m.xreplica7c.msky130_fd_pr__pfet_01v8[vds] - @m.xreplica7c.msky130_fd_pr__pfet_01v8[vdsat]
let pair_margin = (tail_margin + out_margin - abs(tail_margin - out_margin)) / 2
let least_margin = (pair_margin + comp_margin - abs(pair_margin - comp_margin)) / 2
let headroom = 1000 * least_margin
set headroom_text = "$&headroom"
let m5_mv = 1000 * tail_margin
let m7_mv = 1000 * out_margin
let m7c_mv = 1000 * comp_margin
echo m5_headroom_mv = $&m5_mv
echo m7_headroom_mv = $&m7_mv
echo m7c_headroom_mv = $&m7c_mv
echo headroom_mv = $headroom_text

* a failed sweep leaves the old plot current, so both plots must differ
strcmp same_plot $s1_plot $s3_plot
if $same_plot eq 0
  echo "error: switches: the s3 sweep made no plot of its own"
  quit 1
else
  setplot $s1_plot
  if s1_valid
    echo "ron_s1_max_kohm = $&ron_s1_max_kohm"
    echo "ron_s1_at_v = $&ron_s1_at_v"
    set s1_kohm = $&ron_s1_max_kohm
    set s1_at = $&ron_s1_at_v
  else
    echo "error: switches: s1 sweep missing, incomplete or out of range"
    quit 1
  end
  setplot $s3_plot
  if s3_valid
    echo "ron_s3_max_kohm = $&ron_s3_max_kohm"
    echo "ron_s3_at_v = $&ron_s3_at_v"
    set s3_kohm = $&ron_s3_max_kohm
    set s3_at = $&ron_s3_at_v
  else
    echo "error: switches: s3 sweep missing, incomplete or out of range"
    quit 1
  end
end

* larger of the two, only when both are valid
if $?s1_kohm and $?s3_kohm
  if $s1_kohm gt $s3_kohm
    echo "ron_max_kohm = $s1_kohm"
    echo "ron_max_at_v = $s1_at"
  else
    echo "ron_max_kohm = $s3_kohm"
    echo "ron_max_at_v = $s3_at"
  end
end
.endc

.end
