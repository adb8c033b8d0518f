* the channel as every bench drives it: its static trim code, its instance, a nodeset for the
* first operating point, and the 1 pF sampling capacitance of the next stage on each output.
* a deck run by hand takes code 8, and the bench driver sets the code that its search chose
.param code=8
.param b3={floor(code/8)} b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
etrim3 trim3 0 vdd 0 {b3}
etrim2 trim2 0 vdd 0 {b2}
etrim1 trim1 0 vdd 0 {b1}
etrim0 trim0 0 vdd 0 {b0}
xch vdd 0 inp inn outp outn trim3 trim2 trim1 trim0 ulura_channel
.nodeset v(outp)={0.4*vdd} v(outn)={0.4*vdd} v(xch.xota.xcmfb.sense)={0.4*vdd} v(xch.xota.repp)={0.4*vdd} v(xch.xota.repn)={0.4*vdd}
clp outp 0 1p
cln outn 0 1p
