phase generator timing, park and supply current

.include ../build/netlist/phase_gen.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.csparam vsupply = {vdd}

vdd vdd 0 {vdd}
* generator supply alone, for its current
vsense vdd vdd_phase 0

* clk falls at 1 ns while en is still low, then runs at 5 MHz
vclk clk_edge 0 pulse({vdd} 0 1n 100p 100p 99.9n 200n)
xclk1 clk_edge 0 0 vdd vdd clk_mid sky130_fd_sc_hd__inv_2
xclk2 clk_mid 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
ven en 0 pwl(0 0 5n 0 5.1n {vdd})

xdut clk en p1 p1b p1a p1ab p2 p2b vdd_phase 0 phase_gen

* estimated load of every phase line, plain capacitors until layout
* three times the on-state gate capacitance of the main switch at ff_hot, for the main
* sampler and the replica at twice its size, plus 60 fF for about 400 um of wiring

* S1 nmos 100/0.15, 146 fF
cp1 p1 0 500f

* S1 pmos 400/0.35, 1095 fF
cp1b p1b 0 3.35p

* S2 nmos 2.2/0.15, 3.2 fF
cp1a p1a 0 70f

* S2 pmos 0.42/0.35, 1.2 fF
cp1ab p1ab 0 64f

* S3 nmos 40/0.15, 58 fF
cp2 p2 0 234f

* S3 pmos 80/0.35, 219 fF
cp2b p2b 0 717f

.control
set num_threads=1
save clk p1 p1b p1a p1ab p2 p2b vsense#branch
tran 10p 460n

let half = vsupply/2
let low = 0.1*vsupply
let high = 0.9*vsupply

* preset every measure to 1000, which no time, voltage or current here reaches,
* so that a failed measure stands out below
set checked = ( )

* hold edges, clk falling near 201 and 401 ns
foreach cycle 1 2
  let start = 200n*$cycle - 50n
  foreach edge clk_fall p1a_fall p1_fall p2_rise
    let {$edge}_$cycle = 1000
    set checked = ( $checked {$edge}_$cycle )
  end
  meas tran clk_fall_$cycle when v(clk)=$&half fall=1 td=$&start
  meas tran p1a_fall_$cycle when v(p1a)=$&half fall=1 td=$&start
  meas tran p1_fall_$cycle when v(p1)=$&half fall=1 td=$&start
  meas tran p2_rise_$cycle when v(p2)=$&half rise=1 td=$&start
end

* track edges, clk rising near 101 and 301 ns
foreach cycle 1 2
  let start = 200n*$cycle - 150n
  foreach edge p2_fall p1_rise p1a_rise
    let {$edge}_$cycle = 1000
    set checked = ( $checked {$edge}_$cycle )
  end
  meas tran p2_fall_$cycle when v(p2)=$&half fall=1 td=$&start
  meas tran p1_rise_$cycle when v(p1)=$&half rise=1 td=$&start
  meas tran p1a_rise_$cycle when v(p1a)=$&half rise=1 td=$&start
end

* complement skew and 10-90% edges, track and hold edge of the second cycle
foreach start 250n 350n
  foreach node p1a p1ab p1 p1b p2 p2b
    foreach level half low high
      let threshold = $level
      let at_{$node}_{$level}_$start = 1000
      set checked = ( $checked at_{$node}_{$level}_$start )
      meas tran at_{$node}_{$level}_$start when v($node)=$&threshold cross=1 td=$start
    end
  end
end

* park while en is low and clk falls at 1 ns
foreach name p1_park p1a_park p2_park
  let $name = 1000
  set checked = ( $checked $name )
end
meas tran p1_park min v(p1) from=0 to=5n
meas tran p1a_park min v(p1a) from=0 to=5n
meas tran p2_park max v(p2) from=0 to=5n

* two whole periods after en
let supply_current = 1000
set checked = ( $checked supply_current )
meas tran supply_current avg vsense#branch from=51n to=451n

foreach name $checked
  if $name ge 1000
    echo error: measure $name failed
    quit 1
  end
end

let lead = vector(2)
let gap_fall = vector(2)
let gap_rise = vector(2)
let delay = vector(2)
foreach cycle 1 2
  let k = $cycle - 1
  let lead[k] = p1_fall_$cycle - p1a_fall_$cycle
  let gap_fall[k] = p2_rise_$cycle - p1_fall_$cycle
  let gap_rise[k] = p1_rise_$cycle - p2_fall_$cycle
  if p1a_rise_$cycle lt p1_rise_$cycle
    let gap_rise[k] = p1a_rise_$cycle - p2_fall_$cycle
  end
  let delay[k] = p2_rise_$cycle - clk_fall_$cycle
end

let skew = vector(6)
let edge = vector(12)
let k = 0
foreach start 250n 350n
  foreach phase p1a p1 p2
    let skew[k] = abs(at_{$phase}_half_$start - at_{$phase}b_half_$start)
    let edge[2*k] = abs(at_{$phase}_high_$start - at_{$phase}_low_$start)
    let edge[2*k + 1] = abs(at_{$phase}b_high_$start - at_{$phase}b_low_$start)
    let k = k + 1
  end
end

let lead_min_ns = vecmin(lead)*1e9
let lead_max_ns = vecmax(lead)*1e9
let nonoverlap_fall_min_ns = vecmin(gap_fall)*1e9
let nonoverlap_fall_max_ns = vecmax(gap_fall)*1e9
let nonoverlap_rise_min_ns = vecmin(gap_rise)*1e9
let nonoverlap_rise_max_ns = vecmax(gap_rise)*1e9
let delay_min_ns = vecmin(delay)*1e9
let delay_max_ns = vecmax(delay)*1e9
let skew_max_ns = vecmax(skew)*1e9
let edge_min_ns = vecmin(edge)*1e9
let edge_max_ns = vecmax(edge)*1e9
let parked_ok = p1_park gt high and p1a_park gt high and p2_park lt low
let phase_current_ua = supply_current*1e6

foreach name lead_min_ns lead_max_ns nonoverlap_fall_min_ns nonoverlap_fall_max_ns nonoverlap_rise_min_ns nonoverlap_rise_max_ns delay_min_ns delay_max_ns skew_max_ns edge_min_ns edge_max_ns parked_ok phase_current_ua
  let figure = $name
  echo $name = $&figure
end
.endc

.end
