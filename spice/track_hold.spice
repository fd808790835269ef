* track-and-hold top level
.subckt track_hold vdd vss vin vref iref clk en vout
xbias iref en vbp vbnc vbpc vdd vss bias_mirror
xphase clk en p1 p1b p1a p1ab p2 p2b vdd vss phase_gen
xcore vref inn vout vin vbp vbnc vbpc p1 p1b p1a p1ab p2 p2b vdd vss amp_core
xsampler vin inn vout p1 p1b p1a p1ab p2 p2b vdd vss sampler
.ends track_hold
