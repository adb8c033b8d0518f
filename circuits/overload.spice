.subckt ulura_overload vdd vss outp outn vhigh vlow nbias enable trip

* high comparator, either output above vhigh
* the two output devices share one side, so the larger output steers the tail. the reference
* device matches one of them, so a single output trips at vhigh and a common-mode shift 25 mv
* sooner
xmth th nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 40 na from the 0.1 ua settle diode
xmhp ah outp th vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion, 15 ff on the output
xmhn ah outn th vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmhp
xmhr bh vhigh th vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmhp
xmhda ah ah vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode load
xmhdb bh bh vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xmhda
xmhxa ah bh vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ cross-coupled at twice the diode, about 45 mv of hysteresis in weak inversion
xmhxb bh ah vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ matched to xmhxa
xmhoa hi ah vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output stage, copies the a side
xmhob hm bh vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies the b side
xmhmd hm hm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror back to hi
xmhmo hi hm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to xmhmd

* low comparator, either output below vlow
xmpb pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 40 na into the pmos master
xmpm pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pmos master
xmtl tl pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail, matched to xmpm
xmlp al outp tl tl sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low vt for headroom at 0.2 vdd, well on source
xmln al outn tl tl sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmlp
xmlr bl vlow tl tl sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmlp
xmlda al al vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ diode load
xmldb bl bl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to xmlda
xmlxa al bl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=2 nf=2 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ cross-coupled at twice the diode
xmlxb bl al vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=2 nf=2 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ matched to xmlxa
xmloa lo al vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ output stage, copies the a side
xmlob lm bl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ copies the b side
xmlmd lm lm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror back to lo
xmlmo lo lm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xmlmd

* lo falls when an output is low, so trip = enable and (hi or not lo)
xihp hib hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, its input moves slowly
xihn hib hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, its input moves slowly
xnap1 tb hib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nand of hib and lo
xnap2 tb lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnan1 tb hib na vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnan2 na lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgap1 trip_b tb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nand of the trip and enable
xgap2 trip_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgan1 trip_b tb ga vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgan2 ga enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xitp trip trip_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ output buffer
xitn trip trip_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads
cwhi hi vss 5f
cwlo lo vss 5f
cwtrip trip vss 10f
.ends
