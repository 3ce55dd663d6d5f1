.include ../build/follower.spice
.include ../build/bias.spice

.subckt core VDD VSS IBIAS BUS OUT PAD EN B G2 A
xfollower VDD VSS EN BUS B G2 OUT PAD IBIAS PBIAS A BR VCN follower
xbias VDD VSS IBIAS PBIAS BR VCN bias
.ends core
