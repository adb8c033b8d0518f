* the channel as every bench drives it: its static trim code, its instance, a nodeset for the
* first operating point, and the 1 pF sampling capacitance of the next stage on each output
.include trim.spice
xch vdd 0 inp inn outp outn trim3 trim2 trim1 trim0 settle overload ulura_channel
.nodeset v(outp)={0.4*vdd} v(outn)={0.4*vdd} v(xch.xota.xcmfb.sense)={0.4*vdd} v(xch.xota.repp)={0.4*vdd} v(xch.xota.repn)={0.4*vdd}
clp outp 0 1p
cln outn 0 1p

* the soc's tie of the overload flag to the settle pin, with a request of its own added, high
* from request_from to request_to when request is 1 (a deck that uses it sets the times after
* this file). the tie closes at the first time step, because under a lasting overload it is a
* relaxation oscillator with no dc solution, so every operating point is taken untied
.param request=0 request_from=1 request_to=2
vsoc soc 0 dc 0 pwl(0 0 {request_from} 0 {request_from+2u} {request*vdd} {request_to} {request*vdd} {request_to+2u} 0)
btie settle 0 v = (time > 0 ? v(overload) : 0) + v(soc)
