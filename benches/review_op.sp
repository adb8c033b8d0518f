Ulura channel operating points at trim codes 0, 8 and 15
.include hand.spice
vdd vdd 0 {vdd}

* electrodes and load
rsp 0 inp 20k
rsn 0 inn 20k
.include preamble.spice

* the amplifier's outp is the channel's outn
.control
foreach setting 0 8 15
  alterparam code=$setting
  reset
  op
  let cmfb_gate_v = v(xch.xota.vcmfb)
  let leg_p_ua = 1e6*@m.xch.xota.xcore.xm7p.msky130_fd_pr__pfet_01v8_lvt[id]
  let leg_n_ua = 1e6*@m.xch.xota.xcore.xm7n.msky130_fd_pr__pfet_01v8_lvt[id]
  let replica_p_ua = 1e6*@m.xch.xota.xcore.xm9p.msky130_fd_pr__pfet_01v8_lvt[id]
  let cmfb_sink_ua = 1e6*@m.xch.xota.xcore.xmcp.msky130_fd_pr__nfet_01v8[id]
  let correction_p_na = 1e9*(@m.xch.xota.xeap.xma.msky130_fd_pr__pfet_01v8_lvt[id]-@m.xch.xota.xeap.xmo.msky130_fd_pr__nfet_01v8[id])
  let correction_n_na = 1e9*(@m.xch.xota.xean.xma.msky130_fd_pr__pfet_01v8_lvt[id]-@m.xch.xota.xean.xmo.msky130_fd_pr__nfet_01v8[id])
  let replica_minus_out_p_mv = 1000*(v(xch.xota.repp)-v(outn))
  let replica_minus_out_n_mv = 1000*(v(xch.xota.repn)-v(outp))
  let output_cm_v = (v(outp)+v(outn))/2
  echo "cmfb_gate_v_code$setting = $&cmfb_gate_v"
  echo "leg_p_ua_code$setting = $&leg_p_ua"
  echo "leg_n_ua_code$setting = $&leg_n_ua"
  echo "replica_p_ua_code$setting = $&replica_p_ua"
  echo "cmfb_sink_ua_code$setting = $&cmfb_sink_ua"
  echo "correction_p_na_code$setting = $&correction_p_na"
  echo "correction_n_na_code$setting = $&correction_n_na"
  echo "replica_minus_out_p_mv_code$setting = $&replica_minus_out_p_mv"
  echo "replica_minus_out_n_mv_code$setting = $&replica_minus_out_n_mv"
  echo "output_cm_v_code$setting = $&output_cm_v"
end
.endc
.end
