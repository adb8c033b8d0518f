* the static trim code on the trim pins: 8 in a deck run by hand, and the code that its search
* chose where the bench driver runs the deck
.param code=8
.param b3={floor(code/8)} b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
etrim3 trim3 0 vdd 0 {b3}
etrim2 trim2 0 vdd 0 {b2}
etrim1 trim1 0 vdd 0 {b1}
etrim0 trim0 0 vdd 0 {b0}
