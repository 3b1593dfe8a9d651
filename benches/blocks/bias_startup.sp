bias power-up with the ctle on ctle_bias, and the current loop's step response

vdd vdd 0 dc {vdd} pwl(0 0 200n {vdd})
iref 0 iref 20u
rref iref 0 1meg
xbias iref ctle_bias integ_bias vdd 0 bias

* ctle and slicer inputs as in operation
xterm padp padn vtt vdd 0 rx_term
xctle padp padn outp outn 0 0 0 0 0 vtt ctle_bias vdd 0 ctle
xslicer0 outp outn intp0 intn0 vdd 0 intp0 intn0 integ_bias vdd 0 integ
xslicer1 outp outn intp1 intn1 vdd 0 intp1 intn1 integ_bias vdd 0 integ
xslicer2 outp outn intp2 intn2 vdd 0 intp2 intn2 integ_bias vdd 0 integ
xslicer3 outp outn intp3 intn3 vdd 0 intp3 intn3 integ_bias vdd 0 integ
xslicer4 outp outn intp4 intn4 0 0 intp4 intn4 integ_bias vdd 0 integ
xslicer5 outp outn intp5 intn5 0 0 intp5 intn5 integ_bias vdd 0 integ
xslicer6 outp outn intp6 intn6 0 0 intp6 intn6 integ_bias vdd 0 integ
xslicer7 outp outn intp7 intn7 0 0 intp7 intn7 integ_bias vdd 0 integ

* 2 uA pulled from the sense node at 2 us, about 45 mV open loop
ikick xbias.sense 0 pulse(0 2u 2u 1n 1n 1u 10u)

.control
op
let settled_ua = 1e6*@m.xbias.xpass.msky130_fd_pr__pfet_01v8[id]
set settled = $&settled_ua
save @m.xbias.xpass.msky130_fd_pr__pfet_01v8[id] @m.xctle.xtailp.msky130_fd_pr__nfet_01v8[id] v(xbias.sense) v(outp) v(outn) v(integ_bias)
tran 1n 4u
let core = 1e6*@m.xbias.xpass.msky130_fd_pr__pfet_01v8[id]
meas tran core_at_1us_ua find core at=1u
meas tran core_at_2us_ua find core at=1.99u
meas tran sense_dip_v min v(xbias.sense) from=2u to=2.1u
meas tran sense_peak_v max v(xbias.sense) from=2.01u to=2.5u
meas tran sense_settled_v find v(xbias.sense) at=2.9u
meas tran outp_at_2us_v find v(outp) at=1.99u
let startup_error_pct = 100*(core_at_2us_ua - $settled)/$settled
let kick_overshoot_pct = 100*(sense_peak_v - sense_settled_v)/(sense_settled_v - sense_dip_v)
print startup_error_pct kick_overshoot_pct
.endc
.end
