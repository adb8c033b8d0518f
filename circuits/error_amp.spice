.subckt ulura_error_amp vdd vss out rep vg vbp vbn

* pair
xmt tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA tail, one unit finger
xma vg out tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ weak inversion for gm at 0.25 uA, well on source for headroom at ss_cold
xmb mir rep tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ matched to xma

* mirror
xmm mir mir vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pair load, long for matching
xmo vg mir vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xmm

* diode branch
xmd vg vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=20 nf=4 ad=0.73 as=0.73 pd=6.2 ps=6.2 $ copy of the dve load, sets the plain mirror gate voltage
xms vg vbn ms vss sky130_fd_pr__nfet_01v8 w=5.04 l=20 nf=8 ad=1.46 as=1.46 pd=14.7 ps=14.7 $ four times the replica sink in the same two-high stack, so the diode carries n times the replica current
xmsb ms vbn vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=20 nf=8 ad=1.46 as=1.46 pd=14.7 ps=14.7 $ lower half of xms

* wire loads
cwvg vg vss 10f
.ends
