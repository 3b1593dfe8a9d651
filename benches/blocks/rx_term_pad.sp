rx_term termination resistance, pad capacitance and vtt

vdd vdd 0 {vdd}
iref 0 iref 20u
rref iref 0 1meg
xbias iref ctle_bias integ_bias vdd 0 bias

* differential drive leaves vtt quiet, so each pad sees its own leg and its own capacitance
vtxp txp 0 dc 0 ac 1
vtxn txn 0 dc 0 ac -1
rtxp txp launchp 50
rtxn txn launchn 50
ccouplep launchp padp 100n
ccouplen launchn padn 100n
xterm padp padn vtt vdd 0 rx_term
xctle padp padn outp outn 0 0 0 0 0 vtt ctle_bias vdd 0 ctle

* termination alone
vbarep barep 0 dc 0 ac 1
vbaren baren 0 dc 0 ac -1
rbarep barep bareoutp 50
rbaren baren bareoutn 50
cbarep bareoutp barepadp 100n
cbaren bareoutn barepadn 100n
xbare barepadp barepadn barevtt vdd 0 rx_term

.control
op
let vtt_fraction = v(vtt)/v(vdd)
print vtt_fraction
ac dec 1 1meg 1g
let bare = -i(vbarep)/v(barepadp)
let loaded = -i(vtxp)/v(padp)
let leg_ohm = 1/real(bare[0])
let pad_ff = 1e15*imag(bare[3])/(2*pi*1e9)
let loaded_pad_ff = 1e15*imag(loaded[3])/(2*pi*1e9)
print leg_ohm pad_ff loaded_pad_ff
.endc
.end
