vin's load over its range, in track and in hold
.include ../build/netlist/bias_mirror.spice
.include ../build/netlist/ota.spice
.include ../build/netlist/comp_stage.spice
.include ../build/netlist/sampler.spice
.include ../spice/amp_core.spice
.include fixture.spice

vdd vdd 0 {vdd}
xreference iref vdd 0 reference_source
ven en 0 {vdd}
vref vref 0 0.5

* vin driven stiffly through an ammeter, so the current is the pin's own
vsignal signal 0 dc 0.9 ac 1
vmeter signal vin 0

* track phases, static
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp1a p1a 0 {vdd}
vp1ab p1ab 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}

xbias iref en vbp vbnc vbpc vdd 0 bias_mirror
xcore vref inn vout vin vbp vbnc vbpc p1 p1b p1a p1ab p2 p2b vdd 0 amp_core
xsampler vin inn vout p1 p1b p1a p1ab p2 p2b vdd 0 sampler
xload vout 0 adc_load

* dc path for the floating plate in hold, open at 1 MHz
lservo vout inn 1e6

.control
set num_threads=1
save vin vmeter#branch vout vdd
op
let supply_level = v(vdd)
set supply = "$&supply_level"

* capacitance at 1 MHz for nine levels, track then hold
set names = ( track hold )
foreach case 1 2
  set name = $names[$case]
  if $case = 2
    alter vp1 dc = 0
    alter vp1b dc = $supply
    alter vp1a dc = 0
    alter vp1ab dc = $supply
    alter vp2 dc = $supply
    alter vp2b dc = 0
  end
  set low = 1e6
  set high = 0
  set count = 0
  set tags = ( at_0v5 at_0v6 at_0v7 at_0v8 at_0v9 at_1v0 at_1v1 at_1v2 at_1v3 )
  repeat 9
    let level = 0.5 + 0.1 * $count
    set level_text = "$&level"
    alter vsignal dc = $level_text
    op

    * the loop must hold vout near vref in both states, so that the
    * switches' junctions see their working levels, not a railed output
    if abs(v(vout) - 0.5) > 0.1
      echo error: vin_load: vout at $&v(vout) V, not at the track level, at $level_text V in $name
      quit 1
    end
    ac lin 1 1e6 1e6
    let farad = imag(i(vmeter)) / (2 * pi * 1e6)
    if farad <= 0 or farad > 20e-12
      echo error: vin_load: $&farad F at $level_text V in $name is out of range
      quit 1
    end
    let picofarad = 1e12 * farad
    let index = $count + 1
    set tag = $tags[$&index]
    echo {$name}_{$tag}_pf = $&picofarad
    if picofarad < $low
      set low = "$&picofarad"
    end
    if picofarad > $high
      set high = "$&picofarad"
    end
    let next = $count + 1
    set count = "$&next"
  end
  echo {$name}_min_pf = $low
  echo {$name}_max_pf = $high
end
.endc
.end
