Nouba margins: saturation margin of the core's devices at both ends of the sense range
.include ../spice/nouba.spice
.include fixture.inc

xdut vdd 0 ibias in0 in1 in2 sense in3 in4 in5 in6 pad
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 observe observe_low output_switch force pulldown nouba
xlines sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 observe observe_low output_switch force pulldown lines sel=3 mode=1
vin0 in0_source 0 1.0
vin1 in1_source 0 1.0
vin2 in2_source 0 1.0
vsense sense_source 0 1.0
vin3 in3_source 0 0.5
vin4 in4_source 0 0.5
vin5 in5_source 0 0.5
vin6 in6_source 0 0.5

.option num_threads=1
.save v(pad) v(sense_source)

.control

* SATURATION MARGINS
* |Vds| beyond |Vdsat| at both ends of the range, in mV, for the follower and for every bias device but
* MHR, which copies the header and sits in triode as MH does. The probes name the schematic's devices,
* which extraction renumbers, so this testbench runs with --schematic.
alter vsense dc = 0.8
op
let bias_margin_low_mv = 1e6
let m1_margin_low_mv = 1000*(abs(@m.xdut.xtop.xcore.xfollower.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xtop.xcore.xfollower.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "m1_margin_low_mv = $&m1_margin_low_mv"
let m2_margin_low_mv = 1000*(abs(@m.xdut.xtop.xcore.xfollower.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtop.xcore.xfollower.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "m2_margin_low_mv = $&m2_margin_low_mv"
let m3_margin_low_mv = 1000*(abs(@m.xdut.xtop.xcore.xfollower.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xtop.xcore.xfollower.xm3.msky130_fd_pr__pfet_01v8[vdsat]))
echo "m3_margin_low_mv = $&m3_margin_low_mv"
let m4_margin_low_mv = 1000*(abs(@m.xdut.xtop.xcore.xfollower.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xtop.xcore.xfollower.xm4.msky130_fd_pr__nfet_01v8[vdsat]))
echo "m4_margin_low_mv = $&m4_margin_low_mv"
let mnr_margin_low_mv = 1000*(abs(@m.xdut.xtop.xcore.xbias.xmnr.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xtop.xcore.xbias.xmnr.msky130_fd_pr__nfet_01v8[vdsat]))
echo "mnr_margin_low_mv = $&mnr_margin_low_mv"
if mnr_margin_low_mv < bias_margin_low_mv
  let bias_margin_low_mv = mnr_margin_low_mv
end
let mnrc_margin_low_mv = 1000*(abs(@m.xdut.xtop.xcore.xbias.xmnrc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xtop.xcore.xbias.xmnrc.msky130_fd_pr__nfet_01v8[vdsat]))
echo "mnrc_margin_low_mv = $&mnrc_margin_low_mv"
if mnrc_margin_low_mv < bias_margin_low_mv
  let bias_margin_low_mv = mnrc_margin_low_mv
end
let mcd_margin_low_mv = 1000*(abs(@m.xdut.xtop.xcore.xbias.xmcd.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xtop.xcore.xbias.xmcd.msky130_fd_pr__nfet_01v8[vdsat]))
echo "mcd_margin_low_mv = $&mcd_margin_low_mv"
if mcd_margin_low_mv < bias_margin_low_mv
  let bias_margin_low_mv = mcd_margin_low_mv
end
let mpv_margin_low_mv = 1000*(abs(@m.xdut.xtop.xcore.xbias.xmpv.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xtop.xcore.xbias.xmpv.msky130_fd_pr__pfet_01v8[vdsat]))
echo "mpv_margin_low_mv = $&mpv_margin_low_mv"
if mpv_margin_low_mv < bias_margin_low_mv
  let bias_margin_low_mv = mpv_margin_low_mv
end
let mp0_margin_low_mv = 1000*(abs(@m.xdut.xtop.xcore.xbias.xmp0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xtop.xcore.xbias.xmp0.msky130_fd_pr__pfet_01v8[vdsat]))
echo "mp0_margin_low_mv = $&mp0_margin_low_mv"
if mp0_margin_low_mv < bias_margin_low_mv
  let bias_margin_low_mv = mp0_margin_low_mv
end
let mnp_margin_low_mv = 1000*(abs(@m.xdut.xtop.xcore.xbias.xmnp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xtop.xcore.xbias.xmnp.msky130_fd_pr__nfet_01v8[vdsat]))
echo "mnp_margin_low_mv = $&mnp_margin_low_mv"
if mnp_margin_low_mv < bias_margin_low_mv
  let bias_margin_low_mv = mnp_margin_low_mv
end
let m2r_margin_low_mv = 1000*(abs(@m.xdut.xtop.xcore.xbias.xm2r.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtop.xcore.xbias.xm2r.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "m2r_margin_low_mv = $&m2r_margin_low_mv"
if m2r_margin_low_mv < bias_margin_low_mv
  let bias_margin_low_mv = m2r_margin_low_mv
end
let mcr_margin_low_mv = 1000*(abs(@m.xdut.xtop.xcore.xbias.xmcr.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtop.xcore.xbias.xmcr.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "mcr_margin_low_mv = $&mcr_margin_low_mv"
if mcr_margin_low_mv < bias_margin_low_mv
  let bias_margin_low_mv = mcr_margin_low_mv
end
let mnvc_margin_low_mv = 1000*(abs(@m.xdut.xtop.xcore.xbias.xmnvc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xtop.xcore.xbias.xmnvc.msky130_fd_pr__nfet_01v8[vdsat]))
echo "mnvc_margin_low_mv = $&mnvc_margin_low_mv"
if mnvc_margin_low_mv < bias_margin_low_mv
  let bias_margin_low_mv = mnvc_margin_low_mv
end
let m3r_margin_low_mv = 1000*(abs(@m.xdut.xtop.xcore.xbias.xm3r.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xtop.xcore.xbias.xm3r.msky130_fd_pr__pfet_01v8[vdsat]))
echo "m3r_margin_low_mv = $&m3r_margin_low_mv"
if m3r_margin_low_mv < bias_margin_low_mv
  let bias_margin_low_mv = m3r_margin_low_mv
end
let mpc_margin_low_mv = 1000*(abs(@m.xdut.xtop.xcore.xbias.xmpc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtop.xcore.xbias.xmpc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "mpc_margin_low_mv = $&mpc_margin_low_mv"
if mpc_margin_low_mv < bias_margin_low_mv
  let bias_margin_low_mv = mpc_margin_low_mv
end
let mng_margin_low_mv = 1000*(abs(@m.xdut.xtop.xcore.xbias.xmng.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xtop.xcore.xbias.xmng.msky130_fd_pr__nfet_01v8[vdsat]))
echo "mng_margin_low_mv = $&mng_margin_low_mv"
if mng_margin_low_mv < bias_margin_low_mv
  let bias_margin_low_mv = mng_margin_low_mv
end
alter vsense dc = 1.2
op
let bias_margin_high_mv = 1e6
let m1_margin_high_mv = 1000*(abs(@m.xdut.xtop.xcore.xfollower.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xtop.xcore.xfollower.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "m1_margin_high_mv = $&m1_margin_high_mv"
let m2_margin_high_mv = 1000*(abs(@m.xdut.xtop.xcore.xfollower.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtop.xcore.xfollower.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "m2_margin_high_mv = $&m2_margin_high_mv"
let m3_margin_high_mv = 1000*(abs(@m.xdut.xtop.xcore.xfollower.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xtop.xcore.xfollower.xm3.msky130_fd_pr__pfet_01v8[vdsat]))
echo "m3_margin_high_mv = $&m3_margin_high_mv"
let m4_margin_high_mv = 1000*(abs(@m.xdut.xtop.xcore.xfollower.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xtop.xcore.xfollower.xm4.msky130_fd_pr__nfet_01v8[vdsat]))
echo "m4_margin_high_mv = $&m4_margin_high_mv"
let mnr_margin_high_mv = 1000*(abs(@m.xdut.xtop.xcore.xbias.xmnr.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xtop.xcore.xbias.xmnr.msky130_fd_pr__nfet_01v8[vdsat]))
echo "mnr_margin_high_mv = $&mnr_margin_high_mv"
if mnr_margin_high_mv < bias_margin_high_mv
  let bias_margin_high_mv = mnr_margin_high_mv
end
let mnrc_margin_high_mv = 1000*(abs(@m.xdut.xtop.xcore.xbias.xmnrc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xtop.xcore.xbias.xmnrc.msky130_fd_pr__nfet_01v8[vdsat]))
echo "mnrc_margin_high_mv = $&mnrc_margin_high_mv"
if mnrc_margin_high_mv < bias_margin_high_mv
  let bias_margin_high_mv = mnrc_margin_high_mv
end
let mcd_margin_high_mv = 1000*(abs(@m.xdut.xtop.xcore.xbias.xmcd.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xtop.xcore.xbias.xmcd.msky130_fd_pr__nfet_01v8[vdsat]))
echo "mcd_margin_high_mv = $&mcd_margin_high_mv"
if mcd_margin_high_mv < bias_margin_high_mv
  let bias_margin_high_mv = mcd_margin_high_mv
end
let mpv_margin_high_mv = 1000*(abs(@m.xdut.xtop.xcore.xbias.xmpv.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xtop.xcore.xbias.xmpv.msky130_fd_pr__pfet_01v8[vdsat]))
echo "mpv_margin_high_mv = $&mpv_margin_high_mv"
if mpv_margin_high_mv < bias_margin_high_mv
  let bias_margin_high_mv = mpv_margin_high_mv
end
let mp0_margin_high_mv = 1000*(abs(@m.xdut.xtop.xcore.xbias.xmp0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xtop.xcore.xbias.xmp0.msky130_fd_pr__pfet_01v8[vdsat]))
echo "mp0_margin_high_mv = $&mp0_margin_high_mv"
if mp0_margin_high_mv < bias_margin_high_mv
  let bias_margin_high_mv = mp0_margin_high_mv
end
let mnp_margin_high_mv = 1000*(abs(@m.xdut.xtop.xcore.xbias.xmnp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xtop.xcore.xbias.xmnp.msky130_fd_pr__nfet_01v8[vdsat]))
echo "mnp_margin_high_mv = $&mnp_margin_high_mv"
if mnp_margin_high_mv < bias_margin_high_mv
  let bias_margin_high_mv = mnp_margin_high_mv
end
let m2r_margin_high_mv = 1000*(abs(@m.xdut.xtop.xcore.xbias.xm2r.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtop.xcore.xbias.xm2r.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "m2r_margin_high_mv = $&m2r_margin_high_mv"
if m2r_margin_high_mv < bias_margin_high_mv
  let bias_margin_high_mv = m2r_margin_high_mv
end
let mcr_margin_high_mv = 1000*(abs(@m.xdut.xtop.xcore.xbias.xmcr.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtop.xcore.xbias.xmcr.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "mcr_margin_high_mv = $&mcr_margin_high_mv"
if mcr_margin_high_mv < bias_margin_high_mv
  let bias_margin_high_mv = mcr_margin_high_mv
end
let mnvc_margin_high_mv = 1000*(abs(@m.xdut.xtop.xcore.xbias.xmnvc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xtop.xcore.xbias.xmnvc.msky130_fd_pr__nfet_01v8[vdsat]))
echo "mnvc_margin_high_mv = $&mnvc_margin_high_mv"
if mnvc_margin_high_mv < bias_margin_high_mv
  let bias_margin_high_mv = mnvc_margin_high_mv
end
let m3r_margin_high_mv = 1000*(abs(@m.xdut.xtop.xcore.xbias.xm3r.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xtop.xcore.xbias.xm3r.msky130_fd_pr__pfet_01v8[vdsat]))
echo "m3r_margin_high_mv = $&m3r_margin_high_mv"
if m3r_margin_high_mv < bias_margin_high_mv
  let bias_margin_high_mv = m3r_margin_high_mv
end
let mpc_margin_high_mv = 1000*(abs(@m.xdut.xtop.xcore.xbias.xmpc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtop.xcore.xbias.xmpc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "mpc_margin_high_mv = $&mpc_margin_high_mv"
if mpc_margin_high_mv < bias_margin_high_mv
  let bias_margin_high_mv = mpc_margin_high_mv
end
let mng_margin_high_mv = 1000*(abs(@m.xdut.xtop.xcore.xbias.xmng.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xtop.xcore.xbias.xmng.msky130_fd_pr__nfet_01v8[vdsat]))
echo "mng_margin_high_mv = $&mng_margin_high_mv"
if mng_margin_high_mv < bias_margin_high_mv
  let bias_margin_high_mv = mng_margin_high_mv
end
* op1 holds the readings at 0.8 V
let bias_margin_min_mv = bias_margin_high_mv
if op1.bias_margin_low_mv < bias_margin_min_mv
  let bias_margin_min_mv = op1.bias_margin_low_mv
end
echo "bias_margin_min_mv = $&bias_margin_min_mv"
.endc
.end
