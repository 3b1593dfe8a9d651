.subckt dacbias ibias iunit0 iunit1 iunit2 iunit3 iunit4 iunit5 iunit6 iunit7 vdd vss
+ win=5 ldeg=4.9 wswitch=2 ltop=26.13 lmid=35.16 lbottom=56.23 wload=10 wunit=2 lshift=9.1 wsink=5

* drive at 0.775 and 0.475 of vdd
xrtop vdd high vss sky130_fd_pr__res_high_po_0p35 l={ltop} $ first cut, 27 kohm
xrmid high low vss sky130_fd_pr__res_high_po_0p35 l={lmid} $ first cut, 36 kohm
xrbottom low vss vss sky130_fd_pr__res_high_po_0p35 l={lbottom} $ first cut, 57 kohm

* quarter-scale replica of the integrator pair
xinp drainhigh high sp vss sky130_fd_pr__nfet_01v8_lvt w={win} l=0.15 ad={win*0.29} as={win*0.29} pd={2*win+0.58} ps={2*win+0.58} $ first cut
xinn drainlow low sn vss sky130_fd_pr__nfet_01v8_lvt w={win} l=0.15 ad={win*0.29} as={win*0.29} pd={2*win+0.58} ps={2*win+0.58} $ first cut
xdeg1 sp deg1 vss sky130_fd_pr__res_high_po_0p69 l={ldeg} $ first cut
xdeg2 deg1 deg2 vss sky130_fd_pr__res_high_po_0p69 l={ldeg} $ first cut
xdeg3 deg2 deg3 vss sky130_fd_pr__res_high_po_0p69 l={ldeg} $ first cut
xdeg4 deg3 deg4 vss sky130_fd_pr__res_high_po_0p69 l={ldeg} $ first cut
xdeg5 deg4 deg5 vss sky130_fd_pr__res_high_po_0p69 l={ldeg} $ first cut
xdeg6 deg5 deg6 vss sky130_fd_pr__res_high_po_0p69 l={ldeg} $ first cut
xdeg7 deg6 deg7 vss sky130_fd_pr__res_high_po_0p69 l={ldeg} $ first cut
xdeg8 deg7 sn vss sky130_fd_pr__res_high_po_0p69 l={ldeg} $ first cut
xswp sp vdd tp vss sky130_fd_pr__nfet_01v8 w={wswitch} l=0.15 ad={wswitch*0.29} as={wswitch*0.29} pd={2*wswitch+0.58} ps={2*wswitch+0.58} $ first cut
xswn sn vdd tn vss sky130_fd_pr__nfet_01v8 w={wswitch} l=0.15 ad={wswitch*0.29} as={wswitch*0.29} pd={2*wswitch+0.58} ps={2*wswitch+0.58} $ first cut
xtailp tp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA/um of integ_bias
xtailn tn ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA/um of integ_bias

* difference of the two drain currents
xloadlow drainlow gatelow vdd vdd sky130_fd_pr__pfet_01v8 w={wload} l=1 ad={wload*0.29} as={wload*0.29} pd={2*wload+0.58} ps={2*wload+0.58} $ first cut
xcopy drainhigh gatelow vdd vdd sky130_fd_pr__pfet_01v8 w={wload} l=1 ad={wload*0.29} as={wload*0.29} pd={2*wload+0.58} ps={2*wload+0.58} $ first cut
xdiff drainhigh gatehigh vdd vdd sky130_fd_pr__pfet_01v8 w={wunit} l=1 m=15 ad={wunit*0.29} as={wunit*0.29} pd={2*wunit+0.58} ps={2*wunit+0.58} $ first cut

* each pmos gate sits 50 uA x 10 kohm below its drain, so the pmos stays saturated
xshiftlow drainlow gatelow vss sky130_fd_pr__res_high_po_0p35 l={lshift} $ first cut
xshifthigh drainhigh gatehigh vss sky130_fd_pr__res_high_po_0p35 l={lshift} $ first cut
xsinklow gatelow ibias vss vss sky130_fd_pr__nfet_01v8 w={wsink} l=1 ad={wsink*0.29} as={wsink*0.29} pd={2*wsink+0.58} ps={2*wsink+0.58} $ 10 uA/um of integ_bias
xsinkhigh gatehigh ibias vss vss sky130_fd_pr__nfet_01v8 w={wsink} l=1 ad={wsink*0.29} as={wsink*0.29} pd={2*wsink+0.58} ps={2*wsink+0.58} $ 10 uA/um of integ_bias

* one eight-unit reference a channel
xout0 iunit0 gatehigh vdd vdd sky130_fd_pr__pfet_01v8 w={wunit} l=1 ad={wunit*0.29} as={wunit*0.29} pd={2*wunit+0.58} ps={2*wunit+0.58} $ first cut
xout1 iunit1 gatehigh vdd vdd sky130_fd_pr__pfet_01v8 w={wunit} l=1 ad={wunit*0.29} as={wunit*0.29} pd={2*wunit+0.58} ps={2*wunit+0.58} $ first cut
xout2 iunit2 gatehigh vdd vdd sky130_fd_pr__pfet_01v8 w={wunit} l=1 ad={wunit*0.29} as={wunit*0.29} pd={2*wunit+0.58} ps={2*wunit+0.58} $ first cut
xout3 iunit3 gatehigh vdd vdd sky130_fd_pr__pfet_01v8 w={wunit} l=1 ad={wunit*0.29} as={wunit*0.29} pd={2*wunit+0.58} ps={2*wunit+0.58} $ first cut
xout4 iunit4 gatehigh vdd vdd sky130_fd_pr__pfet_01v8 w={wunit} l=1 ad={wunit*0.29} as={wunit*0.29} pd={2*wunit+0.58} ps={2*wunit+0.58} $ first cut
xout5 iunit5 gatehigh vdd vdd sky130_fd_pr__pfet_01v8 w={wunit} l=1 ad={wunit*0.29} as={wunit*0.29} pd={2*wunit+0.58} ps={2*wunit+0.58} $ first cut
xout6 iunit6 gatehigh vdd vdd sky130_fd_pr__pfet_01v8 w={wunit} l=1 ad={wunit*0.29} as={wunit*0.29} pd={2*wunit+0.58} ps={2*wunit+0.58} $ first cut
xout7 iunit7 gatehigh vdd vdd sky130_fd_pr__pfet_01v8 w={wunit} l=1 ad={wunit*0.29} as={wunit*0.29} pd={2*wunit+0.58} ps={2*wunit+0.58} $ first cut
.ends dacbias
