.subckt dacbias ibias iunit0 iunit1 iunit2 iunit3 iunit4 iunit5 iunit6 iunit7 vdd vss
rbias ibias vss 100k
runit0 iunit0 vss 100k
runit1 iunit1 vss 100k
runit2 iunit2 vss 100k
runit3 iunit3 vss 100k
runit4 iunit4 vss 100k
runit5 iunit5 vss 100k
runit6 iunit6 vss 100k
runit7 iunit7 vss 100k
.ends dacbias
