.subckt ulura_cmfb outp outn repp repn cm vref vcmfb vbt vdd vss
xr1 outp cm vss sky130_fd_pr__res_xhigh_po w=0.35 l=50 $ output sense, a few megohms
xr2 outn cm vss sky130_fd_pr__res_xhigh_po w=0.35 l=50 $ output sense, a few megohms
xr3 repp cm vss sky130_fd_pr__res_xhigh_po w=0.35 l=200 $ replica sense, four times longer
xr4 repn cm vss sky130_fd_pr__res_xhigh_po w=0.35 l=200 $ replica sense, four times longer
xm1 d1 cm ts ts sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sense pair
xm2 vcmfb vref ts ts sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference pair
xm3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror diode
xm4 vcmfb d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror output
xm5 ts vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail
.ends
