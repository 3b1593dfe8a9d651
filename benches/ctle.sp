ctle boost, dc transfer and output common mode behind the termination, loaded by the eight slicer inputs

vdd vdd 0 {vdd}
vddterm vddterm 0 {vdd}
vddctle vddctle 0 {vdd}
vddbias vddbias 0 {vdd}

* reference current
iref 0 iref 20u
rref iref 0 1meg
xbias iref ctle_bias integ_bias vddbias 0 bias

* transmitter, ac coupled
vtxp txp 0 dc 0 ac 1
vtxn txn 0 dc 0 ac -1
rtxp txp launchp 50
rtxn txn launchn 50
ctxp launchp 0 200f
ctxn launchn 0 200f
ccouplep launchp padp 100n
ccouplen launchn padn 100n

xterm padp padn vtt vddterm 0 rx_term
xctle padp padn outp outn code0 code1 code2 code3 short_en vtt ctle_bias vddctle 0 ctle

* control levels
vcode0 code0drive 0 0
vcode1 code1drive 0 0
vcode2 code2drive 0 0
vcode3 code3drive 0 0
vshort shortdrive 0 0
rcode0 code0drive code0 1k
rcode1 code1drive code1 1k
rcode2 code2drive code2 1k
rcode3 code3drive code3 1k
rshort shortdrive short_en 1k

* slicer inputs, even channels at the start of their window and odd channels in reset
vck_e ck_edrive 0 {vdd}
vck_o ck_odrive 0 0
vrst rstdrive 0 0
rck_e ck_edrive ck_e 1k
rck_o ck_odrive ck_o 1k
rrst rstdrive rst 1k
xslicer0 outp outn intp0 intn0 ck_e rst intp0 intn0 integ_bias vdd 0 integ
xslicer1 outp outn intp1 intn1 ck_e rst intp1 intn1 integ_bias vdd 0 integ
xslicer2 outp outn intp2 intn2 ck_e rst intp2 intn2 integ_bias vdd 0 integ
xslicer3 outp outn intp3 intn3 ck_e rst intp3 intn3 integ_bias vdd 0 integ
xslicer4 outp outn intp4 intn4 ck_o rst intp4 intn4 integ_bias vdd 0 integ
xslicer5 outp outn intp5 intn5 ck_o rst intp5 intn5 integ_bias vdd 0 integ
xslicer6 outp outn intp6 intn6 ck_o rst intp6 intn6 integ_bias vdd 0 integ
xslicer7 outp outn intp7 intn7 ck_o rst intp7 intn7 integ_bias vdd 0 integ

* open short switch and route to the two quads
xshortn outp 0 outn 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshortp outp vdd outn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwirep outp 0 30f
cwiren outn 0 30f

* dc transfer copy, driven differentially through 50 ohm a side with no coupling
iref2 0 iref2 20u
rref2 iref2 0 1meg
xbias2 iref2 ctle_bias2 integ_bias2 vdd 0 bias
vsweep sweepp sweepn 0
rsweepp sweepp dcpadp 50
rsweepn sweepn dcpadn 50
xterm2 dcpadp dcpadn vtt2 vdd 0 rx_term
vlow lowdrive 0 0
rlow0 lowdrive low0 1k
rlow1 lowdrive low1 1k
rlow2 lowdrive low2 1k
rlow3 lowdrive low3 1k
rlow4 lowdrive low4 1k
xctle2 dcpadp dcpadn dcoutp dcoutn low0 low1 low2 low3 low4 vtt2 ctle_bias2 vdd 0 ctle

.control
* results that later analyses use are kept in variables, because every analysis opens a new plot
op
let vtt_v = v(vtt)
let out_cm_v = (v(outp) + v(outn))/2
let ctle_supply_ma = -1000*i(vddctle)
let bias_supply_ma = -1000*i(vddbias)
let term_supply_ma = -1000*i(vddterm)
print vtt_v out_cm_v ctle_supply_ma bias_supply_ma term_supply_ma
let supply = v(vdd)
set supply = $&supply

* one point a decade lands exactly on 1 MHz and 1 GHz
ac dec 1 1meg 1g
let gain = db((v(outp) - v(outn))/(v(padp) - v(padn)))
let gain_dc_db = gain[0]
let boost_low_db = gain[3] - gain[0]
print gain_dc_db boost_low_db
set lowcode = $&gain_dc_db

alter vcode0 dc=$supply
alter vcode1 dc=$supply
alter vcode2 dc=$supply
alter vcode3 dc=$supply
ac dec 1 1meg 1g
let gain = db((v(outp) - v(outn))/(v(padp) - v(padn)))
let boost_top_db = gain[3] - gain[0]
print boost_top_db

alter vshort dc=$supply
ac dec 1 1meg 1g
let gain = db((v(outp) - v(outn))/(v(padp) - v(padn)))
let mute_db = gain[3] - $lowcode
print mute_db

* the pads sit on a linear divider, so one point gives the drive for any pad level
alter vsweep dc=1
op
let padfraction = v(dcpadp) - v(dcpadn)
set padfraction = $&padfraction
let drive = 0.49/$padfraction
alter vsweep dc=$&drive
op
let level = v(dcoutp) - v(dcoutn)
set outerhigh = $&level
let drive = -0.49/$padfraction
alter vsweep dc=$&drive
op
let level = v(dcoutp) - v(dcoutn)
set outerlow = $&level
let drive = 0.49/3/$padfraction
alter vsweep dc=$&drive
op
let level = v(dcoutp) - v(dcoutn)
set innerhigh = $&level
let drive = -0.49/3/$padfraction
alter vsweep dc=$&drive
op
let level = v(dcoutp) - v(dcoutn)
let level_ratio = ($outerhigh - $outerlow)/($innerhigh - level)
let dc_gain_outer_db = db(($outerhigh - $outerlow)/0.98)
print level_ratio dc_gain_outer_db
.endc
.end
