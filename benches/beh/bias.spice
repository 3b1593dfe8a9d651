.subckt bias iref ctle_bias integ_bias vdd vss
riref iref vss 35k
rctle vdd ctle_bias 20k
rtop vdd integ_bias 14k
rbottom integ_bias vss 8k
cgate integ_bias vss 1p
.ends bias
