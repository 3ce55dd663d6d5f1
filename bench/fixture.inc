* SUPPLY
* The bench supply has 0.5 Ohm of source resistance and a 100 nF decoupling capacitor on the board.
* A deck that ramps the supply from 0 V sets ramp after this file.
.param ramp=0
vsupply vdd_source 0 dc {vdd} pwl(0 {vdd*(ramp==0)} {ramp+1p} {vdd})
rsupply vdd_source vdd 0.5
csupply vdd 0 100n

* BIAS CURRENT
* 10 uA into IBIAS from a source of 5 MOhm in parallel with 1 pF
.param ibias=10u
ibias 0 ibias {ibias}
rbias ibias 0 5meg
cbias ibias 0 1p
* The IBIAS pad's ESD diode to VDD bounds the pin while the supply ramps and the bias is not yet on.
dbias ibias vdd esd
.model esd d is=1e-15 n=1 cjo=0.2p

* INPUT SOURCES
rin0 in0_source in0 10k
rin1 in1_source in1 10k
rin2 in2_source in2 10k
rsense sense_source sense 10k
rin3 in3_source in3 10k
rin4 in4_source in4 10k
rin5 in5_source in5 10k
rin6 in6_source in6 10k

* TESTER LOAD
.param cload=20p
cpad pad 0 {cload}
rpad pad 0 1meg

* STATIC CONTROL LINES
* Each line is driven like a logic gate output, through 2 kOhm, at the supply's level, as the register decodes
* the word: mode 0 Hi-Z, 1 observe, 2 force, 3 observe with the twin, on channel sel.
.subckt lines SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 OBSERVE OBSERVE_LOW OUTPUT_SWITCH FORCE PULLDOWN
+ sel=0 mode=0
vsel0 sel0_drive 0 {vdd*(mode!=0)*(sel==0)}
vsel1 sel1_drive 0 {vdd*(mode!=0)*(sel==1)}
vsel2 sel2_drive 0 {vdd*(mode!=0)*(sel==2)}
vsel3 sel3_drive 0 {vdd*(mode!=0)*(sel==3)}
vsel4 sel4_drive 0 {vdd*(mode!=0)*(sel==4)}
vsel5 sel5_drive 0 {vdd*(mode!=0)*(sel==5)}
vsel6 sel6_drive 0 {vdd*(mode!=0)*(sel==6)}
vsel7 sel7_drive 0 {vdd*(mode!=0)*(sel==7)}
vobserve observe_drive 0 {vdd*(mode==1)}
vobserve_low observe_low_drive 0 {vdd*(mode==3)}
voutput_switch output_switch_drive 0 {vdd*((mode==1)+(mode==3))}
vforce force_drive 0 {vdd*(mode==2)}
vpulldown pulldown_drive 0 {vdd*(mode==0)}
rsel0 sel0_drive SEL0 2k
rsel1 sel1_drive SEL1 2k
rsel2 sel2_drive SEL2 2k
rsel3 sel3_drive SEL3 2k
rsel4 sel4_drive SEL4 2k
rsel5 sel5_drive SEL5 2k
rsel6 sel6_drive SEL6 2k
rsel7 sel7_drive SEL7 2k
robserve observe_drive OBSERVE 2k
robserve_low observe_low_drive OBSERVE_LOW 2k
routput_switch output_switch_drive OUTPUT_SWITCH 2k
rforce force_drive FORCE 2k
rpulldown pulldown_drive PULLDOWN 2k
.ends lines
