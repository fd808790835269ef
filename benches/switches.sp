* switches: sampler switch on-resistance, plate capacitances and saturation margins of the amplifier and bias
vdd vdd 0 {vdd}
vss vss 0 0
.include ../build/netlist/sampler.spice
.include ../build/netlist/bias_mirror.spice
.include ../build/netlist/ota.spice
.include ../build/netlist/comp_stage.spice
.include ../spice/amp_core.spice
.include fixture.spice

xsampler vin inn out p1 p1b p1a p1ab p2 p2b vdd vss sampler

* signal level on both ends of the switches
vsig vin 0 0.9
vout out vin 0

* plate b at vref, s2 open, so this source carries the current through cs
vinn inn 0 0.5
vp1a p1a 0 0
vp1ab p1ab 0 {vdd}

* static phases, one of s1 and s3 closed per sweep
.param s1on=1 s3on=0
vp1 p1 0 {s1on*vdd}
vp1b p1b 0 {(1-s1on)*vdd}
vp2 p2 0 {s3on*vdd}
vp2b p2b 0 {(1-s3on)*vdd}

* amplifier in hold with vout servoed to 0.5 and 1.3 V, for the headroom of every device meant to saturate
xreference iref vdd vss reference_source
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

* copies of the core's nodes, so that no replica loads or couples to a net
ecopy_tail copy_tail 0 xcore.xota.tail 0 1
ecopy_d1 copy_d1 0 xcore.xota.d1 0 1
ecopy_d2 copy_d2 0 xcore.xota.d2 0 1
ecopy_x3 copy_x3 0 xcore.xota.x3 0 1
ecopy_x4 copy_x4 0 xcore.xota.x4 0 1
ecopy_n1 copy_n1 0 xcore.n1 0 1
ecopy_c copy_c 0 xcore.xcomp.c 0 1
ecopy_out copy_out 0 vout_amp 0 1
ecopy_inn copy_inn 0 inn_amp 0 1
ecopy_vbp copy_vbp 0 vbp 0 1
ecopy_vbnc copy_vbnc 0 vbnc 0 1
ecopy_vbpc copy_vbpc 0 vbpc 0 1

* replicas of one unit each on the copies: the drawn core is simulated
* extracted, where devices are renumbered and cannot be read by name.
* Each line must keep its unit's size in xschem/ota.sch or xschem/comp_stage.sch,
* which tests/replicas.test checks
xreplica_m1 copy_d1 vref copy_tail vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xreplica_m2 copy_d2 copy_inn copy_tail vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xreplica_m1c copy_n1 copy_vbpc copy_d1 copy_d1 sky130_fd_pr__pfet_01v8_lvt L=1 W=160 nf=32 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xreplica_m3 copy_x3 copy_d2 vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=32 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xreplica_m4 copy_x4 copy_d2 vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=32 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xreplica_m3c copy_d2 copy_vbnc copy_x3 vss sky130_fd_pr__nfet_01v8 L=0.5 W=32 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xreplica_m4c copy_n1 copy_vbnc copy_x4 vss sky130_fd_pr__nfet_01v8 L=0.5 W=32 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xreplica_m5 copy_tail copy_vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=50 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xreplica_m6 copy_out copy_n1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=16 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xreplica_m6c copy_c copy_n1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=16 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xreplica_m7 copy_out copy_vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=50 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xreplica_m7c copy_c copy_vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=50 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* known cases for the sign of the margin, each type once in triode and once saturated
xknown_n_triode known_low vdd vss vss sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xknown_n_saturated vdd known_gate_n vss vss sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xknown_p_triode known_high vss vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xknown_p_saturated vss known_gate_p vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vknown_low known_low 0 0.05
vknown_high known_high 0 {vdd - 0.05}
vknown_gate_n known_gate_n 0 0.9
vknown_gate_p known_gate_p 0 {vdd - 0.9}

* ties for vout and n1, open until the servo has found their hold levels
vout_level out_level 0 1.3
rout_tie vout_amp out_level 1e12
vn1_level n1_level 0 0.6
rn1_tie xcore.n1 n1_level 1e12

* ac test current into plate b of the amplifier's sampler
iplate 0 inn_amp dc 0 ac 1

* test current into plate a through an ammeter, dc for on-resistance, ac for capacitance
itest 0 probe dc 1u ac 1
vprobe probe xsampler.a 0

.control
set num_threads=1
save v(vin) v(p1) v(p2) v(xsampler.a) i(vprobe) i(vinn) v(inn_amp) v(vout_amp) v(xcore.n1)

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
let s1_change_ohm = vecmax(ron) - vecmin(ron)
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
  quit 1
end
setplot $s1_plot
if s1_valid eq 0
  echo "error: switches: s1 sweep missing, incomplete or out of range"
  quit 1
end
set s1_kohm = "$&ron_s1_max_kohm"
set s1_at = "$&ron_s1_at_v"
set s1_change = "$&s1_change_ohm"
setplot $s3_plot
if s3_valid eq 0
  echo "error: switches: s3 sweep missing, incomplete or out of range"
  quit 1
end
set s3_kohm = "$&ron_s3_max_kohm"
set s3_at = "$&ron_s3_at_v"

* every device meant to saturate: the core's units by their replicas, the bias
* by name. The bias's diodes saturate by construction and are listed all the same.
* Its enable switches and the en inverter are off or logic in operation and are not listed
set names = ( m1 m2 m1c m3 m4 m3c m4c m5 m6 m6c m7 m7c mi1 mi2 mo1 mo2 mns mb1 mpb2 mpv mpq mpm mpb mnc mnv mnr mpr )
set paths = ( replica_m1 replica_m2 replica_m1c replica_m3 replica_m4 replica_m3c replica_m4c replica_m5 replica_m6 replica_m6c replica_m7 replica_m7c bias.xmi1 bias.xmi2 bias.xmo1 bias.xmo2 bias.xmns bias.xmb1 bias.xmpb2 bias.xmpv bias.xmpq bias.xmpm bias.xmpb bias.xmnc bias.xmnv bias.xmnr bias.xmpr )
set models = ( pfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt nfet_01v8_lvt nfet_01v8_lvt nfet_01v8 nfet_01v8 pfet_01v8 nfet_01v8_lvt nfet_01v8_lvt pfet_01v8 pfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8_lvt pfet_01v8_lvt )
set copies = ( copy_tail copy_d1 copy_d2 copy_x3 copy_x4 copy_n1 copy_c copy_out copy_inn copy_vbp copy_vbnc copy_vbpc )
set nets = ( xcore.xota.tail xcore.xota.d1 xcore.xota.d2 xcore.xota.x3 xcore.xota.x4 xcore.n1 xcore.xcomp.c vout_amp inn_amp vbp vbnc vbpc )
set least = ( )
foreach name $names
  set least = ( $least 1e6 )
end
set least_mv = 1e6
set least_name = none
set room_n1_mv = 1e6
set room_d2_mv = 1e6
set least_level = none

* sign of the margin on the known cases, triode below zero and saturation above
op
let n_triode = @m.xknown_n_triode.msky130_fd_pr__nfet_01v8[vds] - @m.xknown_n_triode.msky130_fd_pr__nfet_01v8[vdsat]
let n_saturated = @m.xknown_n_saturated.msky130_fd_pr__nfet_01v8[vds] - @m.xknown_n_saturated.msky130_fd_pr__nfet_01v8[vdsat]
let p_triode = @m.xknown_p_triode.msky130_fd_pr__pfet_01v8[vds] - @m.xknown_p_triode.msky130_fd_pr__pfet_01v8[vdsat]
let p_saturated = @m.xknown_p_saturated.msky130_fd_pr__pfet_01v8[vds] - @m.xknown_p_saturated.msky130_fd_pr__pfet_01v8[vdsat]
if n_triode ge 0 or n_saturated le 0 or p_triode ge 0 or p_saturated le 0
  echo error: switches: margin of the known cases has the wrong sign, nfet $&n_triode and $&n_saturated, pfet $&p_triode and $&p_saturated
  quit 1
end

* hold, the s3 state, with vout servoed to each end of its range
foreach level 0.5 1.3
  alter vshift dc = $level - 0.5
  op
  alter vshift dc = 2 * $level - 0.5 - v(vout_amp)
  op
  if abs(v(vout_amp) - $level) > 2e-3
    echo error: switches: servo missed vout $level V
    quit 1
  end
  set index = 1
  foreach copy $copies
    if abs(v($copy) - v($nets[$index])) > 1e-5
      echo error: switches: replica node $copy is not at $nets[$index] in hold at vout $level V
      quit 1
    end
    let next = $index + 1
    set index = "$&next"
  end

  set index = 1
  set updated = ( )
  foreach name $names
    let margin = 1000 * (@m.x{$paths[$index]}.msky130_fd_pr__{$models[$index]}[vds] - @m.x{$paths[$index]}.msky130_fd_pr__{$models[$index]}[vdsat])
    if margin lt $least[$index]
      set updated = ( $updated "$&margin" )
    else
      set updated = ( $updated $least[$index] )
    end
    if margin lt $least_mv
      set least_mv = "$&margin"
      set least_name = $name
      set least_level = $level
    end
    let next = $index + 1
    set index = "$&next"
  end
  set least = ( $updated )

  * room for a cascode on each pair drain, M1c's saturation voltage standing for a second one
  let sat_pair = abs(@m.xreplica_m1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let sat_pair2 = abs(@m.xreplica_m2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let sat_cascode = abs(@m.xreplica_m1c.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let room_n1 = 1000 * (v(xcore.xota.tail) - v(xcore.n1) - sat_pair - sat_cascode - 0.1)
  let room_d2 = 1000 * (v(xcore.xota.tail) - v(xcore.xota.d2) - sat_pair2 - sat_cascode - 0.1)
  if room_n1 lt $room_n1_mv
    set room_n1_mv = "$&room_n1"
  end
  if room_d2 lt $room_d2_mv
    set room_d2_mv = "$&room_d2"
  end
end

* tie vout to its hold level, the same operating point with vout at ac ground
let out_hold = v(vout_amp)
let n1_hold = v(xcore.n1)
set out_text = "$&out_hold"
set n1_text = "$&n1_hold"
alter vout_level dc = $out_text
alter rout_tie = 1e-3

* plate capacitances in hold at each level of the s3 sweep, from 1 A at 1 MHz
* c_a is plate a to ac ground without cs, c_b plate b of the amplifier without cs
set count = 0
set tau_text = 0
set light_text = 0
set c_a_text = 0
repeat 81
  let level = 0.5 + 0.01 * $count
  set level_text = "$&level"
  alter vsig dc = $level_text
  op
  ac lin 1 1e6 1e6
  let omega = 2 * pi * 1e6
  let c_s = imag(i(vinn) / v(xsampler.a)) / omega
  let c_a = imag(1 / v(xsampler.a)) / omega - c_s
  let c_b = imag(1 / v(inn_amp)) / omega - c_s
  let c_valid = (c_s gt 0.5p) and (c_s lt 2p) and (c_a gt 0) and (c_a lt 5p) and (c_b gt 0) and (c_b lt 5p)
  if c_valid eq 0
    echo "error: switches: plate capacitance out of range at $level_text V"
    quit 1
  end
  let r3 = {$s3_plot}.ron[$count]

  * 0.15 pF is plate b with an input pair small enough for beta 0.87
  let tau = r3 * (c_a + c_s * c_b / (c_s + c_b))
  let light = r3 * (c_a + c_s * 0.15p / (c_s + 0.15p))
  if tau gt $tau_text
    set tau_text = "$&tau"
  end
  if light gt $light_text
    set light_text = "$&light"
  end
  if c_a gt $c_a_text
    set c_a_text = "$&c_a"
  end
  set c_b_text = "$&c_b"
  set c_s_text = "$&c_s"
  let next = $count + 1
  set count = "$&next"
end

* start of track: s2 puts inn on vout at 1.3 V, M1 takes the whole tail while n1 is still at its hold level
alter vn1_level dc = $n1_text
alter rn1_tie = 1e-3
alter vshift dc = 0
op
if abs(v(inn_amp) - 1.3) > 2e-3
  echo error: switches: inn missed 1.3 V at the start of track
  quit 1
end
if abs(v(copy_tail) - v(xcore.xota.tail)) > 1e-5
  echo error: switches: the M5 replica's drain is not at the tail at the start of track
  quit 1
end
let switched_margin = 1000 * (@m.xreplica_m5.msky130_fd_pr__pfet_01v8[vds] - @m.xreplica_m5.msky130_fd_pr__pfet_01v8[vdsat])
set m5_switched_text = "$&switched_margin"
if switched_margin lt $least_mv
  set least_mv = "$&switched_margin"
  set least_name = m5
  set least_level = track
end

set index = 1
foreach name $names
  echo {$name}_headroom_mv = $least[$index]
  let next = $index + 1
  set index = "$&next"
end
echo m5_switched_headroom_mv = $m5_switched_text
echo cascode_room_n1_mv = $room_n1_mv
echo cascode_room_d2_mv = $room_d2_mv
echo headroom_mv = $least_mv

* the figure parser reads name = number, so the least device goes on a line without one
strcmp in_track $least_level track
if $in_track eq 0
  echo least headroom: $least_name at the start of track with vout at 1.3 V
else
  echo least headroom: $least_name in hold with vout at $least_level V
end

echo ron_s1_max_kohm = $s1_kohm
echo ron_s1_at_v = $s1_at
echo ron_s3_max_kohm = $s3_kohm
echo ron_s3_at_v = $s3_at
if $s1_kohm gt $s3_kohm
  echo ron_max_kohm = $s1_kohm
  echo ron_max_at_v = $s1_at
else
  echo ron_max_kohm = $s3_kohm
  echo ron_max_at_v = $s3_at
end
echo s1_change_ohm = $s1_change

let c_a_ff = 1e15 * $c_a_text
let c_b_ff = 1e15 * $c_b_text
let c_s_ff = 1e15 * $c_s_text
let s3_tau_ps = 1e12 * $tau_text
let s3_tau_light_pair_ps = 1e12 * $light_text
echo c_s_ff = $&c_s_ff
echo c_a_ff = $&c_a_ff
echo c_b_ff = $&c_b_ff
echo s3_tau_ps = $&s3_tau_ps
echo s3_tau_light_pair_ps = $&s3_tau_light_pair_ps
.endc

.end
