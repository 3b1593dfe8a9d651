.subckt dacbias ibias iunit0 iunit1 iunit2 iunit3 iunit4 iunit5 iunit6 iunit7 vdd vss
rbias ibias vss 100k

* 37 units into each channel's reference diode
bunit0 vdd iunit0 I = 37 * 0.3646u
bunit1 vdd iunit1 I = 37 * 0.3646u
bunit2 vdd iunit2 I = 37 * 0.3646u
bunit3 vdd iunit3 I = 37 * 0.3646u
bunit4 vdd iunit4 I = 37 * 0.3646u
bunit5 vdd iunit5 I = 37 * 0.3646u
bunit6 vdd iunit6 I = 37 * 0.3646u
bunit7 vdd iunit7 I = 37 * 0.3646u
.ends dacbias
