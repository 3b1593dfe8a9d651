.subckt decoder t_hi t_mid t_lo msb lsb vdd vss
bmsb drivemsb vss V = 0.5 * v(vdd) * (1 + tanh(20 * (v(t_mid) - 0.5 * v(vdd))))
blsb drivelsb vss V = 0.5 * v(vdd) * (1 - tanh(20 * (v(t_lo) - 0.5 * v(vdd))) * tanh(20 * (v(t_hi) - 0.5 * v(vdd))))
rmsb drivemsb msb 2k
rlsb drivelsb lsb 2k
cmsb msb vss 5f
clsb lsb vss 5f
.ends decoder
