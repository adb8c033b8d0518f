synthetic loop with a bilateral load, against the return ratio of its one source
e1 n1 0 b 0 1
r1 n1 n2 1k
c1 n2 0 1n
g1 a 0 n2 0 1m
ro a 0 100k
co a 0 1p
rin b 0 50k
cin b 0 2p
cbil b n2 0.3n
rbil b n2 20k
vbreak b a dc 0 ac 0
ibreak 0 a dc 0 ac 0

* the same loop with its source driven from outside
e1r n1r 0 xr 0 1
r1r n1r n2r 1k
c1r n2r 0 1n
g1r xr 0 ctl 0 1m
vctl ctl 0 dc 0 ac 1
ror xr 0 100k
cor xr 0 1p
rinr xr 0 50k
cinr xr 0 2p
cbilr xr n2r 0.3n
rbilr xr n2r 20k

.control
alter vbreak acmag=1
ac dec 10 10 1e8
let ratio = -v(n2r)
wrdata voltage.dat v(a) i(vbreak) ratio
alter vbreak acmag=0
alter ibreak acmag=1
ac dec 10 10 1e8
wrdata current.dat v(a) i(vbreak)
.endc
.end
