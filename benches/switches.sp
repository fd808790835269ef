* switches: sampler switch on-resistance
vdd vdd 0 {vdd}
vss vss 0 0
.include ../build/netlist/sampler.spice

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

* a failed sweep leaves the old plot current, so both plots must differ
strcmp same_plot $s1_plot $s3_plot
if $same_plot eq 0
  echo "error: switches: the s3 sweep made no plot of its own"
else
  setplot $s1_plot
  if s1_valid
    echo "ron_s1_max_kohm = $&ron_s1_max_kohm"
    echo "ron_s1_at_v = $&ron_s1_at_v"
    set s1_kohm = $&ron_s1_max_kohm
    set s1_at = $&ron_s1_at_v
  else
    echo "error: switches: s1 sweep missing, incomplete or out of range"
  end
  setplot $s3_plot
  if s3_valid
    echo "ron_s3_max_kohm = $&ron_s3_max_kohm"
    echo "ron_s3_at_v = $&ron_s3_at_v"
    set s3_kohm = $&ron_s3_max_kohm
    set s3_at = $&ron_s3_at_v
  else
    echo "error: switches: s3 sweep missing, incomplete or out of range"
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
