.subckt ulura_pseudo_res a b vss
* well geometry
* each well holds one device in a row (0.29 um of diffusion at each end of the gate) and the
* other device with an n-tap (0.42 um square, 0.27 um from the diffusion) in a second row. the
* rows are 0.47 um apart (poly overhang 0.13 um on each side and poly spacing 0.21 um), and the
* well encloses the p+ diffusion and the n-tap by 0.18 um (diff/tap.8 and diff/tap.10)

* mid1 lies between the two parts of r, so at 70 c the well 1 capacitance takes a share of cf
* below about 100 hz and lifts the gain there. well 1 is kept small for that
xm1a a mid1 mid1 mid1 sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ standard vt, least drain junction leakage, which sets r at ff_hot
xm1b n1 mid1 mid1 mid1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low vt to carry the well 1 leakage with little dc drop, short for a small well
xwell1 vss mid1 sky130_fd_pr__model__parasitic__diode_pd2nw area=9.40 perim=14.60 $ well of xm1a, xm1b and their tap, 5.63 um by 1.67 um

* xm2a is diode-connected toward n1, not toward mid2, because the well 1 leakage
* must flow from mid2 to n1 and a device with vgs at zero would block it
xm2a n1 n1 mid2 mid2 sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ channel-only path, the larger part of r at ff_hot
xm2b b mid2 mid2 mid2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low vt to feed both wells from b with little dc drop
xwell2 vss mid2 sky130_fd_pr__model__parasitic__diode_pd2nw area=47.12 perim=46.38 $ well of xm2a, xm2b and their tap, 20.94 um by 2.25 um
.ends ulura_pseudo_res
