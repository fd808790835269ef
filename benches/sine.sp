near-Nyquist sine through the 1 kOhm source, one held value a sample
.include ../build/netlist/bias_mirror.spice
.include ../build/netlist/ota.spice
.include ../build/netlist/comp_stage.spice
.include ../build/netlist/sampler.spice
.include ../build/netlist/phase_gen.spice
.include ../spice/amp_core.spice
.include ../spice/track_hold.spice
.include fixture.spice

vdd vdd 0 {vdd}
xreference iref vdd 0 reference_source
vref vref 0 0.5
ven en 0 pwl(0 0 2n 0 2.1n {vdd})

vclock clock_source 0 pulse({vdd} 0 100n 0.1n 0.1n 99.9n 200n)
xdriver clock_source clk vdd 0 clock_driver

* 31 cycles in 64 samples at 5 MS/s, 0.5 to 1.3 V
* with 31 in 64 only the 30th and 32nd harmonics fold next to the tone
* the 0.3 rad start keeps the samples off the sine's peaks and zeros
vsignal signal 0 sin(0.9 0.4 2.421875meg 0 0 17.19)

* the source resistance is a parameter, so that make sfdr can run others with --at
.param source_resistance = 1k
rsource signal vin {source_resistance}

xdut vdd 0 vin vref iref clk en vout track_hold
xload vout 0 adc_load

* the holds from 300 ns are read 5 ns before track, by the post step

* tighten reltol: at the default 1e-3 the held samples carry a floor of
* about -78 dBc, which fills the tone's neighbour bins and trips the coherence check
.options reltol=1e-4

.control
set num_threads=1
save vout
tran 20p 13100n 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata sine.txt v(vout)
.endc
.end
