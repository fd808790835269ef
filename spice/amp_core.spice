* amplifier core: ota with its matched compensation stage
.subckt amp_core inp inn out vin vbp vbnc vbpc p1 p1b p1a p1ab p2 p2b vdd vss
xota inp inn out n1 vbp vbnc vbpc vdd vss ota
xcomp n1 out vin vbp p1 p1b p1a p1ab p2 p2b vdd vss comp_stage
.ends amp_core
