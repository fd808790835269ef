* source_delay: the delay that the 1 kOhm source and S1 give the sample in track, over vin's range
vdd vdd 0 {vdd}
vss vss 0 0
.include ../build/netlist/sampler.spice
.include ../build/netlist/bias_mirror.spice
.include ../build/netlist/ota.spice
.include ../build/netlist/comp_stage.spice
.include ../spice/amp_core.spice
.include fixture.spice

* track phases, static
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp1a p1a 0 {vdd}
vp1ab p1ab 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}

* whole circuit in track, vin driven stiffly through an ammeter
xreference iref vdd vss reference_source
ven en 0 {vdd}
vref vref 0 0.5
xbias iref en vbp vbnc vbpc vdd vss bias_mirror
xcore vref inn out vin vbp vbnc vbpc p1 p1b p1a p1ab p2 p2b vdd vss amp_core
xsampler vin inn out p1 p1b p1a p1ab p2 p2b vdd vss sampler
xload out 0 adc_load
vlevel level 0 dc 0.9 ac 1
vmeter level vin 0

* a second sampler with plate b and out on one source, 1 A into plate a
* keep plate b and out on one node: from two sources through the closed S2 the
* operating point diverged at some levels
xplate vin_plate plate_b plate_b p1 p1b p1a p1ab p2 p2b vdd vss sampler
vplate_level vin_plate 0 0.9
vplate_b plate_b 0 0.5
iplate 0 xplate.a dc 0 ac 1

.control
set num_threads=1
save i(vmeter) v(vin) v(xsampler.a) v(inn) v(out) v(xplate.a)

* the benches' 1 kOhm source
set source_ohm = 1000

set delay_low = 1
set delay_high = 0
set delay_low_at = none
set delay_high_at = none
set direct_low = 1
set direct_high = 0
set s1_delay_low = 1
set s1_delay_high = 0
set vin_low = 1e6
set vin_high = 0
set plate_low = 1e6
set plate_high = 0
set count = 0
repeat 33
  let level = 0.5 + 0.025 * $count
  set level_text = "$&level"
  alter vlevel dc = $level_text
  alter vplate_level dc = $level_text
  op
  let out_level = v(out)
  if abs(out_level - 0.5) > 0.1
    echo error: source_delay: vout at $&out_level V, not at the track level, at $level_text V
    quit 1
  end
  ac lin 1 1e6 1e6
  let omega = 2 * pi * 1e6

  * vin's whole track load, and plate a's admittance: S1's conductance and plate a's load
  let c_vin = imag(i(vmeter)) / omega
  let plate = 1 / v(xplate.a)
  let c_plate = imag(plate) / omega
  let r1 = 1 / real(plate)
  let valid = (c_vin gt 0.5p) and (c_vin lt 20p) and (c_plate gt 0.5p) and (c_plate lt 5p) and (r1 gt 1) and (r1 lt 10k)
  if valid eq 0
    echo error: source_delay: vin's load, plate a's load or S1 out of range at $level_text V
    quit 1
  end
  let delay = $source_ohm * c_vin + r1 * c_plate
  let s1_delay = r1 * c_plate

  * the same delay straight from the network, plate a behind the 1 kOhm source
  let direct = -cph((v(xsampler.a) - v(inn)) / (1 + $source_ohm * i(vmeter) / v(vin))) / omega
  if delay lt $delay_low
    set delay_low = "$&delay"
    set delay_low_at = $level_text
  end
  if delay gt $delay_high
    set delay_high = "$&delay"
    set delay_high_at = $level_text
  end
  if direct lt $direct_low
    set direct_low = "$&direct"
  end
  if direct gt $direct_high
    set direct_high = "$&direct"
  end
  if s1_delay lt $s1_delay_low
    set s1_delay_low = "$&s1_delay"
  end
  if s1_delay gt $s1_delay_high
    set s1_delay_high = "$&s1_delay"
  end
  let c_vin_pf = 1e12 * c_vin
  let c_plate_ff = 1e15 * c_plate
  if c_vin_pf lt $vin_low
    set vin_low = "$&c_vin_pf"
  end
  if c_vin_pf gt $vin_high
    set vin_high = "$&c_vin_pf"
  end
  if c_plate_ff lt $plate_low
    set plate_low = "$&c_plate_ff"
  end
  if c_plate_ff gt $plate_high
    set plate_high = "$&c_plate_ff"
  end
  let next = $count + 1
  set count = "$&next"
end

echo vin_track_min_pf = $vin_low
echo vin_track_max_pf = $vin_high
echo plate_track_min_ff = $plate_low
echo plate_track_max_ff = $plate_high
let source_delay_min_ps = 1e12 * $delay_low
let source_delay_max_ps = 1e12 * $delay_high
let source_delay_change_ps = 1e12 * ($delay_high - $delay_low)
let s1_delay_change_ps = 1e12 * ($s1_delay_high - $s1_delay_low)
let direct_delay_change_ps = 1e12 * ($direct_high - $direct_low)

* the two ways must agree, or a load is missing from one of them
if abs(source_delay_change_ps - direct_delay_change_ps) > 0.1 * source_delay_change_ps + 5
  echo error: source_delay: the delay from the loads and from the network's phase differ
  quit 1
end
echo source_delay_min_ps = $&source_delay_min_ps
echo source_delay_min_at_v = $delay_low_at
echo source_delay_max_ps = $&source_delay_max_ps
echo source_delay_max_at_v = $delay_high_at
echo s1_delay_change_ps = $&s1_delay_change_ps
echo direct_delay_change_ps = $&direct_delay_change_ps
echo source_delay_change_ps = $&source_delay_change_ps
.endc

.end
