.subckt ulura_pseudo_res a b vss
xm1a a mid1 mid1 mid1 sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ standard vt, least drain junction leakage, which sets r at ff_hot
xm1b n1 mid1 mid1 mid1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low vt to carry the well 1 leakage with little dc drop
xwell1 vss mid1 sky130_fd_pr__model__parasitic__diode_pd2nw area=31.2 perim=29.2 $ well of xm1a and xm1b, 12 um by 2.6 um

* xm2a is diode-connected toward n1, not toward mid2, because the well 1 leakage
* must flow from mid2 to n1 and a device with vgs at zero would block it
xm2a n1 n1 mid2 mid2 sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ channel-only path, sets r near 1 tohm at ff_hot with about 50 mv drop
xm2b b mid2 mid2 mid2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low vt to feed both wells from b with little dc drop
xwell2 vss mid2 sky130_fd_pr__model__parasitic__diode_pd2nw area=31.2 perim=29.2 $ well of xm2a and xm2b, drawn as large as well 1 to stay conservative
.ends ulura_pseudo_res
