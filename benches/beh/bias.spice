.subckt bias iref ctle_bias integ_bias vdd vss
riref iref vss 35k
bctle vdd ctle_bias I = 160u * v(vdd) / 1.8

* 40 uA at tt into the diode that every tail mirrors, scaled with vdd
bdiode vdd integ_bias I = 40u * v(vdd) / 1.8
xdiode integ_bias integ_bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cgate integ_bias vss 1p
.ends bias
