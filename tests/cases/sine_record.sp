slow sine through 470 Ohm, a record for the model bench's reading of the sine deck
.include fixture.spice

vdd vdd 0 {vdd}
vclock clock_source 0 pulse({vdd} 0 100n 0.1n 0.1n 99.9n 200n)
xdriver clock_source clk vdd 0 clock_driver

* 5 cycles in 64 samples at 5 MS/s, 0.3 V about 0.9 V, starting at 45 degrees
vsignal signal 0 sin(0.9 0.3 390.625k 0 0 45)

.param source_resistance = 470
rsource signal vin {source_resistance}
.end
