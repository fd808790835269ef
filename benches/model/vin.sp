vin's load for the model over its range, in track and in hold
.include header.spice
.include cells.spice
.include fixture.spice

.csparam vsupply = {vdd}
vdd vdd 0 {vdd}

* track phases, static: s1, s1r, s2 and s2r on, s3 and s3r open
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp1a p1a 0 {vdd}
vp1ab p1ab 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}

* vin driven stiffly through an ammeter
vsignal signal 0 dc 0.9 ac 1
vmeter signal vin 0

* main sampler, plate b and vout held at the track level
vinn inn 0 0.5
vout_level out 0 0.5
xsampler vin inn out p1 p1b p1a p1ab p2 p2b vdd 0 sampler

* replica sampler inside an unbiased amp_core, c held at the track level so s2r holds plate b'
xrep vref_rep vref_rep rep_out vin vdd 0 vdd p1 p1b p1a p1ab p2 p2b vdd 0 amp_core
vref_rep vref_rep 0 0.5
vrep_out rep_out 0 0.5
vrep_c rep_c_level 0 0.5
rrep_c xrep.xcomp.c rep_c_level 1e-3
rrep_n1 xrep.n1 0 1e3

.control
set num_threads=1
save vin vmeter#branch

* capacitance at 1 MHz on the model's grid, track then hold
set names = ( track hold )
foreach case 1 2
  set name = $names[$case]
  if $case = 2
    alter vp1 dc = 0
    alter vp1b dc = vsupply
    alter vp1a dc = 0
    alter vp1ab dc = vsupply
    alter vp2 dc = vsupply
    alter vp2b dc = 0
  end
  set values = ( )
  set levels = ( )
  set count = 0
  repeat 33
    let level = 0.5 + 0.025 * $count
    alter vsignal dc = $&level
    op
    ac lin 1 1e6 1e6
    let farad = imag(i(vmeter)) / (2 * pi * 1e6)
    if farad <= 0 or farad > 20e-12
      echo error: vin: $&farad F at $&level V in $name is out of range
      quit 1
    end
    set values = ( $values $&farad )
    set levels = ( $levels $&level )
    let next = $count + 1
    set count = "$&next"
  end
  echo curve vin_$name levels $levels
  echo curve vin_$name farads $values
end
.endc
.end
