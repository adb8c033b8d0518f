Thermal noise of a resistive divider, written as the noise bench writes it
vs in 0 dc 0 ac 1
r1 in out 1k
r2 out 0 1k
.temp 27
.control
noise v(out) vs dec 20 1 10k
setplot noise1
wrdata resistor_density.dat inoise_spectrum
.endc
.end
