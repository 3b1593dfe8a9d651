ctle output common mode and differential output through a mute and release

vdd vdd 0 {vdd}
iref 0 iref 20u
rref iref 0 1meg
xbias iref ctle_bias integ_bias vdd 0 bias

* transmitter holding a 200 mV differential step, ac coupled
vtxp txp 0 dc 0 pwl(0 0 1n 0 1.05n 0.2)
vtxn txn 0 dc 0 pwl(0 0 1n 0 1.05n -0.2)
rtxp txp launchp 50
rtxn txn launchn 50
ctxp launchp 0 200f
ctxn launchn 0 200f
ccouplep launchp padp 100n
ccouplen launchn padn 100n
xterm padp padn vtt vdd 0 rx_term

* short_en rises at 20 ns and falls at 60 ns with 50 ps edges
vshort shortdrive 0 dc 0 pwl(0 0 20n 0 20.05n {vdd} 60n {vdd} 60.05n 0)
rshort shortdrive short_en 1k
xctle padp padn outp outn 0 0 0 0 short_en vtt ctle_bias vdd 0 ctle

* slicer inputs, even channels at the start of their window and odd channels in reset
xslicer0 outp outn intp0 intn0 vdd 0 intp0 intn0 integ_bias vdd 0 integ
xslicer1 outp outn intp1 intn1 vdd 0 intp1 intn1 integ_bias vdd 0 integ
xslicer2 outp outn intp2 intn2 vdd 0 intp2 intn2 integ_bias vdd 0 integ
xslicer3 outp outn intp3 intn3 vdd 0 intp3 intn3 integ_bias vdd 0 integ
xslicer4 outp outn intp4 intn4 0 0 intp4 intn4 integ_bias vdd 0 integ
xslicer5 outp outn intp5 intn5 0 0 intp5 intn5 integ_bias vdd 0 integ
xslicer6 outp outn intp6 intn6 0 0 intp6 intn6 integ_bias vdd 0 integ
xslicer7 outp outn intp7 intn7 0 0 intp7 intn7 integ_bias vdd 0 integ

.control
save v(outp) v(outn)
tran 10p 100n
let cm = (v(outp) + v(outn))/2
let diff = v(outp) - v(outn)
meas tran live_diff_v find diff at=19n
meas tran muted_diff_v find diff at=59n
meas tran cm_live_v find cm at=19n
meas tran cm_muted_v find cm at=59n
meas tran cm_muting_low_v min cm from=20n to=59n
meas tran cm_muting_high_v max cm from=20n to=59n
meas tran cm_release_low_v min cm from=60n to=99n
meas tran cm_release_high_v max cm from=60n to=99n
meas tran cm_mute_2ns find cm at=22n
meas tran cm_mute_5ns find cm at=25n
meas tran cm_release_2ns find cm at=62n
meas tran cm_release_5ns find cm at=65n
let mute_ratio_db = db(muted_diff_v/live_diff_v)
let mute_error_2ns_mv = 1000*(cm_mute_2ns - cm_muted_v)
let mute_error_5ns_mv = 1000*(cm_mute_5ns - cm_muted_v)
let release_error_2ns_mv = 1000*(cm_release_2ns - cm_live_v)
let release_error_5ns_mv = 1000*(cm_release_5ns - cm_live_v)
print mute_ratio_db mute_error_2ns_mv mute_error_5ns_mv release_error_2ns_mv release_error_5ns_mv
.endc
.end
