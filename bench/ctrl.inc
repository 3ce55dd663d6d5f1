.subckt ctrl VDD VSS TCK TDI UPDATE RST_N TDO SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ OBSERVE OBSERVE_LOW OUTPUT_SWITCH FORCE PULLDOWN

* INPUT BRIDGE
* Both bridges take their levels from the global parameter vdd, which the
* testbench must set to its supply. The VDD pin itself is not used.
ainputs [%vd(TCK VSS) %vd(TDI VSS) %vd(UPDATE VSS) %vd(RST_N VSS)]
+ [d_tck d_tdi d_update d_rst_n] ctrl_adc
.model ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* REGISTER
* d_cosim maps the first node of a vector to its most significant bit, so
* the nodes run from rst_n down to tck for din and from tdo down to sel0 for
* dout, as nouba_ctrl_cosim packs them.
actrl [d_rst_n d_update d_tdi d_tck]
+ [d_tdo d_pulldown d_force d_output_switch d_observe_low d_observe
+ d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0] null ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/nouba_ctrl.vvp"] delay=10p

* OUTPUT BRIDGE
aoutputs [d_tdo d_sel0 d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7
+ d_observe d_observe_low d_output_switch d_force d_pulldown]
+ [%vd(tdo_drive VSS) %vd(sel0_drive VSS) %vd(sel1_drive VSS) %vd(sel2_drive VSS)
+ %vd(sel3_drive VSS) %vd(sel4_drive VSS) %vd(sel5_drive VSS) %vd(sel6_drive VSS)
+ %vd(sel7_drive VSS) %vd(observe_drive VSS) %vd(observe_low_drive VSS)
+ %vd(output_switch_drive VSS) %vd(force_drive VSS) %vd(pulldown_drive VSS)]
+ ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n

* Output resistance of a logic gate
rtdo           tdo_drive           TDO           2k
rsel0          sel0_drive          SEL0          2k
rsel1          sel1_drive          SEL1          2k
rsel2          sel2_drive          SEL2          2k
rsel3          sel3_drive          SEL3          2k
rsel4          sel4_drive          SEL4          2k
rsel5          sel5_drive          SEL5          2k
rsel6          sel6_drive          SEL6          2k
rsel7          sel7_drive          SEL7          2k
robserve       observe_drive       OBSERVE       2k
robserve_low   observe_low_drive   OBSERVE_LOW   2k
routput_switch output_switch_drive OUTPUT_SWITCH 2k
rforce         force_drive         FORCE         2k
rpulldown      pulldown_drive      PULLDOWN      2k

.ends ctrl
