.subckt bias iref ctle_bias integ_bias vdd vss
+ wreference=16 lreference=1 wsense=10 lsense=0.5 wload=7 lload=0.35
+ wsource=27 lsource=0.35 fingers=2 wunit=1.41 lunit=6.92 wdivider=0.35 ldivider=14
+ wcompensation=30 lcompensation=30 wdiode=4 ldiode=1

* reference current
xreference iref iref vss vss sky130_fd_pr__nfet_01v8 w={wreference} l={lreference} ad={wreference*0.29} as={wreference*0.29} pd={2*wreference+0.58} ps={2*wreference+0.58} $ gm/ID 16.5 at L 1 and Vds 0.3, nfet_01v8 tt table: 1.1 uA/um, vdsat 0.1 V

* ota
xtail otasource iref vss vss sky130_fd_pr__nfet_01v8 w={wreference} l={lreference} ad={wreference*0.29} as={wreference*0.29} pd={2*wreference+0.58} ps={2*wreference+0.58} $ copy of xreference, 75 mV over vdsat at ss
xsense otamirror sense otasource vss sky130_fd_pr__nfet_01v8 w={wsense} l={lsense} ad={wsense*0.29} as={wsense*0.29} pd={2*wsense+0.58} ps={2*wsense+0.58} $ gm/ID 20 at L 0.5 and Vds 0.3, nfet_01v8 tt table: 0.7 uA/um, weak inversion lifts the pair sources to 0.2 V
xreferenceinput pgate vref otasource vss sky130_fd_pr__nfet_01v8 w={wsense} l={lsense} ad={wsense*0.29} as={wsense*0.29} pd={2*wsense+0.58} ps={2*wsense+0.58} $ as xsense
xmirrordiode otamirror otamirror vdd vdd sky130_fd_pr__pfet_01v8 w={wload} l={lload} ad={wload*0.29} as={wload*0.29} pd={2*wload+0.58} ps={2*wload+0.58} $ gm/ID 13 at L 0.35, pfet_01v8 tt table: 1.4 uA/um
xmirror pgate otamirror vdd vdd sky130_fd_pr__pfet_01v8 w={wload} l={lload} ad={wload*0.29} as={wload*0.29} pd={2*wload+0.58} ps={2*wload+0.58} $ as xmirrordiode
xcompensation pgate vdd sky130_fd_pr__cap_mim_m3_1 w={wcompensation} l={lcompensation} m=2 mult=2 $ 3.7 pF dominant pole: 62 degrees of loop phase margin at ff with the ctle on ctle_bias

* vdd fraction
xdividertop vdd vref vss sky130_fd_pr__res_xhigh_po w={wdivider} l={ldivider} $ 95 kohm, 9 uA
xdividerbottom vref vss vss sky130_fd_pr__res_xhigh_po w={wdivider} l={ldivider} $ as xdividertop

* current set by vref over twelve poly units
xpass sense pgate vdd vdd sky130_fd_pr__pfet_01v8 w={wsource} l={lsource} nf={fingers} ad={wsource*0.145} as={wsource*0.29*(fingers+2)/(2*fingers)} pd={wsource+0.29*fingers} ps={(fingers/2+1)*(2*wsource/fingers+0.58)} $ gm/ID 12.7 at L 0.35, pfet_01v8 tt table: 1.5 uA/um, 0.9 V of drain like its copies
xunit1 sense unit1 vss sky130_fd_pr__res_high_po w={wunit} l={lunit} $ 1875 ohm at tt, the same unit as the ctle loads and degeneration
xunit2 unit1 unit2 vss sky130_fd_pr__res_high_po w={wunit} l={lunit} $ unit
xunit3 unit2 unit3 vss sky130_fd_pr__res_high_po w={wunit} l={lunit} $ unit
xunit4 unit3 unit4 vss sky130_fd_pr__res_high_po w={wunit} l={lunit} $ unit
xunit5 unit4 unit5 vss sky130_fd_pr__res_high_po w={wunit} l={lunit} $ unit
xunit6 unit5 unit6 vss sky130_fd_pr__res_high_po w={wunit} l={lunit} $ unit
xunit7 unit6 unit7 vss sky130_fd_pr__res_high_po w={wunit} l={lunit} $ unit
xunit8 unit7 unit8 vss sky130_fd_pr__res_high_po w={wunit} l={lunit} $ unit
xunit9 unit8 unit9 vss sky130_fd_pr__res_high_po w={wunit} l={lunit} $ unit
xunit10 unit9 unit10 vss sky130_fd_pr__res_high_po w={wunit} l={lunit} $ unit
xunit11 unit10 unit11 vss sky130_fd_pr__res_high_po w={wunit} l={lunit} $ unit
xunit12 unit11 vss vss sky130_fd_pr__res_high_po w={wunit} l={lunit} $ unit

* copies
xctlesource ctle_bias pgate vdd vdd sky130_fd_pr__pfet_01v8 w={4*wsource} l={lsource} nf={4*fingers} ad={4*wsource*0.145} as={4*wsource*0.29*(2*fingers+1)/(4*fingers)} pd={4*wsource+1.16*fingers} ps={(2*fingers+1)*(2*wsource/fingers+0.58)} $ four xpass units, 165 uA at tt
xintegsource integ_bias pgate vdd vdd sky130_fd_pr__pfet_01v8 w={wsource} l={lsource} nf={fingers} ad={wsource*0.145} as={wsource*0.29*(fingers+2)/(2*fingers)} pd={wsource+0.29*fingers} ps={(fingers/2+1)*(2*wsource/fingers+0.58)} $ one xpass unit, 40 uA at tt

* integ_bias reference
xintegdiode integ_bias integ_bias vss vss sky130_fd_pr__nfet_01v8 w={wdiode} l={ldiode} ad={wdiode*0.29} as={wdiode*0.29} pd={2*wdiode+0.58} ps={2*wdiode+0.58} $ gm/ID 6.7 at L 1, nfet_01v8 tt table: 9.9 uA/um, the integ_bias reference

* wire loads
cw_pgate pgate vss 5f $ estimated wire load
cw_sense sense vss 5f $ estimated wire load
cw_ctle_bias ctle_bias vss 20f $ estimated wire load
.ends bias
