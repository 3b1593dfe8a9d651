ctle saturation margins at rest and at the outer levels, and the output common mode when muted

vdd vdd 0 {vdd}
iref 0 iref 20u
rref iref 0 1meg
xbias iref ctle_bias integ_bias vdd 0 bias

* differential drive through 50 ohm a side, no coupling
vdrive drivep driven 0
rdrivep drivep padp 50
rdriven driven padn 50
xterm padp padn vtt vdd 0 rx_term

* ctle, live until vshort is raised
vshort shortdrive 0 0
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
op
let supply = v(vdd)
set supply = $&supply
let out_cm_v = (v(outp) + v(outn))/2
let out_cm_fraction = out_cm_v/v(vdd)
let tail_ma = 1000*@m.xctle.xtailp.msky130_fd_pr__nfet_01v8[id]
let pair_margin_v = @m.xctle.xinp.msky130_fd_pr__nfet_01v8[vds] - @m.xctle.xinp.msky130_fd_pr__nfet_01v8[vdsat]
let tail_margin_v = @m.xctle.xtailp.msky130_fd_pr__nfet_01v8[vds] - @m.xctle.xtailp.msky130_fd_pr__nfet_01v8[vdsat]
print out_cm_v out_cm_fraction tail_ma pair_margin_v tail_margin_v

* the pads sit on a linear divider, so one point gives the drive for the outer level
alter vdrive dc=1
op
let padfraction = v(padp) - v(padn)
set padfraction = $&padfraction
let drive = 0.49/$padfraction
alter vdrive dc=$&drive
op
let outer_pair_margin_v = @m.xctle.xinp.msky130_fd_pr__nfet_01v8[vds] - @m.xctle.xinp.msky130_fd_pr__nfet_01v8[vdsat]
let outer_tail_margin_v = @m.xctle.xtailn.msky130_fd_pr__nfet_01v8[vds] - @m.xctle.xtailn.msky130_fd_pr__nfet_01v8[vdsat]
let outer_tail_sag = 1 - @m.xctle.xtailn.msky130_fd_pr__nfet_01v8[id]/@m.xctle.xtailp.msky130_fd_pr__nfet_01v8[id]
print outer_pair_margin_v outer_tail_margin_v outer_tail_sag

alter vdrive dc=0
alter vshort dc=$supply
op
let muted_cm_v = (v(outp) + v(outn))/2
let muted_tail_ma = 1000*@m.xctle.xtailp.msky130_fd_pr__nfet_01v8[id]
let muted_source_v = v(xctle.sourcep)
let idle_pair_na = 1e9*@m.xctle.xinp.msky130_fd_pr__nfet_01v8[id]
print muted_cm_v muted_tail_ma muted_source_v idle_pair_na
.endc
.end
