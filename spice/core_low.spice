.include ../build/follower_low.spice
.include ../build/bias_low.spice

.subckt core_low VDD VSS IBIAS BUS OUT PAD EN BP G2P AP
xfollower VDD VSS EN BUS BP G2P OUT PAD PBIAS NBIAS AP APR BR follower_low
xbias VDD VSS IBIAS PBIAS NBIAS APR BR bias_low
.ends core_low
