* REGISTER PINS
* The tester drives TCK, TDI, UPDATE and RST_N through 1 kOhm onto 0.5 pF of pin and wire.
rtck tck_drive tck 1k
ctck tck 0 0.5p
rtdi tdi_drive tdi 1k
ctdi tdi 0 0.5p
rupdate update_drive update 1k
cupdate update 0 0.5p
rreset rst_n_drive rst_n 1k
creset rst_n 0 0.5p

* REGISTER
.include ctrl.inc
xctrl vdd 0 tck tdi update rst_n tdo sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 observe observe_low output_switch force pulldown ctrl
ctdo tdo 0 1p
