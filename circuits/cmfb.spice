.subckt ulura_cmfb vdd vss outp outn repp repn vcm vcmfb vbp

* sense
xrop outp sense vss sky130_fd_pr__res_xhigh_po w=0.5 l=2220 $ 10 mohm, its load sets the base gain and the dve loop gain
xron outn sense vss sky130_fd_pr__res_xhigh_po w=0.5 l=2220 $ matched to xrop
xrrp repp sense vss sky130_fd_pr__res_xhigh_po w=0.5 l=8500 $ 4 x xrop less 4 %, so the dve cancels the sense load and the part of the folding node conductance the replica lacks
xrrn repn sense vss sky130_fd_pr__res_xhigh_po w=0.5 l=8500 $ matched to xrrp
xcfp outp sense sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pf, speeds the common-mode sense and compensates the differential loop
xcfn outn sense sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ matched to xcfp

* amplifier
xmt tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3 $ 2 uA tail, so each cmfb sink can swing from 0 to 2 uA
xms sdio sense tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3 $ weak inversion for gm, which sets the static common-mode error, well on source for headroom
xmr vcmfb vcm tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3 $ matched to xms
xmds sdio sdio vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2 $ balances the pair, wide enough to keep the pair saturated at 2 uA
xmdr vcmfb vcmfb vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2 $ 1 to 1 with each cmfb sink

* wire loads
cwsn sense vss 20f
.ends
