.subckt dacbias ibias iunit0 iunit1 iunit2 iunit3 iunit4 iunit5 iunit6 iunit7 vdd vss
+ win=5 ldeg=4.9 ltop=26.13 lmid=35.16 lbottom=56.23 wload=10 wmirror=22.5 lmirror=1.42 lshift=9.1 wsink=5

* replica drive at 0.775 and 0.475 of vdd
xrtop vdd high vss sky130_fd_pr__res_high_po_0p35 l={ltop} $ 27 kohm with heads, 15 uA through the divider
xrmid high low vss sky130_fd_pr__res_high_po_0p35 l={lmid} $ 36 kohm: 0.3 vdd across the replica, the span at the top code
xrbottom low vss vss sky130_fd_pr__res_high_po_0p35 l={lbottom} $ 57 kohm: the replica common mode at 0.625 vdd, next to the ctle's 0.62 vdd

* quarter-scale replica of the integ pair
xinp drainhigh high sp vss sky130_fd_pr__nfet_01v8_lvt w={win} l=0.15 ad={win*0.29} as={win*0.29} pd={2*win+0.58} ps={2*win+0.58} $ a quarter of the integ pair at its 7.7 uA/um, gm/ID 17 at L 0.15, nfet_01v8_lvt tt table
xinn drainlow low sn vss sky130_fd_pr__nfet_01v8_lvt w={win} l=0.15 ad={win*0.29} as={win*0.29} pd={2*win+0.58} ps={2*win+0.58} $ as xinp
xdeg1 sp deg1 vss sky130_fd_pr__res_high_po_0p69 l={ldeg} $ eight segments of the integ degeneration, four times its resistance
xdeg2 deg1 deg2 vss sky130_fd_pr__res_high_po_0p69 l={ldeg} $ as xdeg1
xdeg3 deg2 deg3 vss sky130_fd_pr__res_high_po_0p69 l={ldeg} $ as xdeg1
xdeg4 deg3 deg4 vss sky130_fd_pr__res_high_po_0p69 l={ldeg} $ as xdeg1
xdeg5 deg4 deg5 vss sky130_fd_pr__res_high_po_0p69 l={ldeg} $ as xdeg1
xdeg6 deg5 deg6 vss sky130_fd_pr__res_high_po_0p69 l={ldeg} $ as xdeg1
xdeg7 deg6 deg7 vss sky130_fd_pr__res_high_po_0p69 l={ldeg} $ as xdeg1
xdeg8 deg7 sn vss sky130_fd_pr__res_high_po_0p69 l={ldeg} $ as xdeg1
xtailp sp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 uA, a quarter of an integ tail, gm/ID 6.6 at L 1, nfet_01v8 tt table
xtailn sn ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xtailp

* difference of the two drain currents
xloadlow drainlow gatelow vdd vdd sky130_fd_pr__pfet_01v8 w={wload} l=1 ad={wload*0.29} as={wload*0.29} pd={2*wload+0.58} ps={2*wload+0.58} $ 6.6 uA/um with the level-shift current, vsg 1.44 V at L 1, pfet_01v8 tt table
xcopy drainhigh gatelow vdd vdd sky130_fd_pr__pfet_01v8 w={wload} l=1 ad={wload*0.29} as={wload*0.29} pd={2*wload+0.58} ps={2*wload+0.58} $ as xloadlow
* A quarter-scale copy of the integ pair would give each tdac unit 1/128 of the replica's difference,
* sixteen mirror units here against an eight-unit reference. Three here and 37 in the tdac give 1/111
* and raise the unit current by 1.15, because the switched pair also integrates the burst from its
* floating sources at the start of every window and the steady dac current does not.
xdiff drainhigh gatehigh vdd vdd sky130_fd_pr__pfet_01v8 w={wmirror} l={lmirror} m=3 mult=3 ad={wmirror*0.29} as={wmirror*0.29} pd={2*wmirror+0.58} ps={2*wmirror+0.58} $ 32 um2 a unit, about 0.9% of lsb sigma a channel by area; 15 uA at vsg 1.18 V at tt

* each pmos gate sits 50 uA x 10 kohm below its drain, so the pmos stays saturated
xshiftlow drainlow gatelow vss sky130_fd_pr__res_high_po_0p35 l={lshift} $ 10 kohm with heads
xshifthigh drainhigh gatehigh vss sky130_fd_pr__res_high_po_0p35 l={lshift} $ as xshiftlow
xsinklow gatelow ibias vss vss sky130_fd_pr__nfet_01v8 w={wsink} l=1 ad={wsink*0.29} as={wsink*0.29} pd={2*wsink+0.58} ps={2*wsink+0.58} $ 50 uA, 10 uA/um of integ_bias; the same in both branches, so it cancels in the difference
xsinkhigh gatehigh ibias vss vss sky130_fd_pr__nfet_01v8 w={wsink} l=1 ad={wsink*0.29} as={wsink*0.29} pd={2*wsink+0.58} ps={2*wsink+0.58} $ as xsinklow

* one reference a channel
xout0 iunit0 gatehigh vdd vdd sky130_fd_pr__pfet_01v8 w={wmirror} l={lmirror} ad={wmirror*0.29} as={wmirror*0.29} pd={2*wmirror+0.58} ps={2*wmirror+0.58} $ one xdiff unit, 15 uA at tt
xout1 iunit1 gatehigh vdd vdd sky130_fd_pr__pfet_01v8 w={wmirror} l={lmirror} ad={wmirror*0.29} as={wmirror*0.29} pd={2*wmirror+0.58} ps={2*wmirror+0.58} $ as xout0
xout2 iunit2 gatehigh vdd vdd sky130_fd_pr__pfet_01v8 w={wmirror} l={lmirror} ad={wmirror*0.29} as={wmirror*0.29} pd={2*wmirror+0.58} ps={2*wmirror+0.58} $ as xout0
xout3 iunit3 gatehigh vdd vdd sky130_fd_pr__pfet_01v8 w={wmirror} l={lmirror} ad={wmirror*0.29} as={wmirror*0.29} pd={2*wmirror+0.58} ps={2*wmirror+0.58} $ as xout0
xout4 iunit4 gatehigh vdd vdd sky130_fd_pr__pfet_01v8 w={wmirror} l={lmirror} ad={wmirror*0.29} as={wmirror*0.29} pd={2*wmirror+0.58} ps={2*wmirror+0.58} $ as xout0
xout5 iunit5 gatehigh vdd vdd sky130_fd_pr__pfet_01v8 w={wmirror} l={lmirror} ad={wmirror*0.29} as={wmirror*0.29} pd={2*wmirror+0.58} ps={2*wmirror+0.58} $ as xout0
xout6 iunit6 gatehigh vdd vdd sky130_fd_pr__pfet_01v8 w={wmirror} l={lmirror} ad={wmirror*0.29} as={wmirror*0.29} pd={2*wmirror+0.58} ps={2*wmirror+0.58} $ as xout0
xout7 iunit7 gatehigh vdd vdd sky130_fd_pr__pfet_01v8 w={wmirror} l={lmirror} ad={wmirror*0.29} as={wmirror*0.29} pd={2*wmirror+0.58} ps={2*wmirror+0.58} $ as xout0
cw_gatehigh gatehigh vss 20f $ estimated wire load
.ends dacbias
