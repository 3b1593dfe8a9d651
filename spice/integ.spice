.subckt integ inp inn intp intn ck rst idacp idacn ibias vdd vss
+ win=20 lin=0.15 ldeg=4.9 mtail=4 wswitch=16 wreset=16 wequal=12 wsource=2 wcascode=40 lcascode=0.15 wgate=4 wclockn=1 wclockp=2
+ wkeep=0.5 ltop=26 lbottom=40 wdecouple=8 sidecap=11

* degenerated input pair
xinp intn inp sp vss sky130_fd_pr__nfet_01v8_lvt w={win} l={lin} ad={win*0.29} as={win*0.29} pd={2*win+0.58} ps={2*win+0.58} $ 7.7 uA/um at balance, gm/ID 17 at L 0.15, nfet_01v8_lvt tt table; wide for a low vgs, so the low side keeps its source above the tail at the top code
xinn intp inn sn vss sky130_fd_pr__nfet_01v8_lvt w={win} l={lin} ad={win*0.29} as={win*0.29} pd={2*win+0.58} ps={2*win+0.58} $ as xinp
xdegp sp mid vss sky130_fd_pr__res_high_po_0p69 l={ldeg} $ 2.84 kohm with its heads; the pair then has Gm 293 uS and tail over Gm 1.05 V at tt
xdegn mid sn vss sky130_fd_pr__res_high_po_0p69 l={ldeg} $ as xdegp

* sources shorted while resetting
* The floating sources would otherwise carry the last window's input into the start of the next one.
xsource sp rstb sn vss sky130_fd_pr__nfet_01v8 w={wsource} l=0.15 ad={wsource*0.29} as={wsource*0.29} pd={2*wsource+0.58} ps={2*wsource+0.58} $ 2 um, far below the 2.8 kohm across it when on
xrstbn rstb rst vss vss sky130_fd_pr__nfet_01v8 w={wclockn} l=0.15 ad={wclockn*0.29} as={wclockn*0.29} pd={2*wclockn+0.58} ps={2*wclockn+0.58} $ as xckbn
xrstbp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w={wclockp} l=0.15 ad={wclockp*0.29} as={wclockp*0.29} pd={2*wclockp+0.58} ps={2*wclockp+0.58} $ as xckbn

* switched split tails
xswp sp ck tp vss sky130_fd_pr__nfet_01v8 w={wswitch} l=0.15 ad={wswitch*0.29} as={wswitch*0.29} pd={2*wswitch+0.58} ps={2*wswitch+0.58} $ 188 uA/um at Vgs 1.35 V and Vds 0.3 V, nfet_01v8 tt table: about 15 mV at 160 uA, left to the tail at the top code
xswn sn ck tn vss sky130_fd_pr__nfet_01v8 w={wswitch} l=0.15 ad={wswitch*0.29} as={wswitch*0.29} pd={2*wswitch+0.58} ps={2*wswitch+0.58} $ as xswp
xtailp tp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m={mtail} mult={mtail} ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 160 uA a side, 10 uA/um of integ_bias, gm/ID 6.6 and vdsat 0.24 V at L 1, nfet_01v8 tt table
xtailn tn ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m={mtail} mult={mtail} ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xtailp

* cascode bias at 0.6 vdd
xbiastop vdd casbias vss sky130_fd_pr__res_high_po_0p35 l={ltop} $ 26.9 kohm with heads, 27 uA through the divider
xbiasbottom casbias vss vss sky130_fd_pr__res_high_po_0p35 l={lbottom} $ 40.8 kohm with heads
xdecouple vss casbias vss vss sky130_fd_pr__nfet_01v8 w={wdecouple} l={wdecouple} ad={wdecouple*0.29} as={wdecouple*0.29} pd={2*wdecouple+0.58} ps={2*wdecouple+0.58} $ 0.5 pF of gate against the cascode drain edges

* dac cascodes
* The dac current is never switched below the cascodes. Switching there left the unit drains to
* recharge through the cascode in every window and lost a quarter of the differential charge.
xcasp steerp casbias idacp vss sky130_fd_pr__nfet_01v8 w={wcascode} l={lcascode} ad={wcascode*0.29} as={wcascode*0.29} pd={2*wcascode+0.58} ps={2*wcascode+0.58} $ 2.2 uA/um at code 0, gm/ID 19 at L 0.15, nfet_01v8 tt table; wide, so idacp stays near 0.45 V and the tdac units saturated at the top code
xcasn steern casbias idacn vss sky130_fd_pr__nfet_01v8 w={wcascode} l={lcascode} ad={wcascode*0.29} as={wcascode*0.29} pd={2*wcascode+0.58} ps={2*wcascode+0.58} $ as xcasp
xkeepp idacp ibias vss vss sky130_fd_pr__nfet_01v8 w={wkeep} l=1 ad={wkeep*0.29} as={wkeep*0.29} pd={2*wkeep+0.58} ps={2*wkeep+0.58} $ 5 uA, 10 uA/um of integ_bias: a side with no unit steered to it does not float
xkeepn idacn ibias vss vss sky130_fd_pr__nfet_01v8 w={wkeep} l=1 ad={wkeep*0.29} as={wkeep*0.29} pd={2*wkeep+0.58} ps={2*wkeep+0.58} $ as xkeepp

* cascode drains to the integrating nodes while ck is high, to vdd otherwise
xgatep steerp ckb intp vdd sky130_fd_pr__pfet_01v8 w={wgate} l=0.15 ad={wgate*0.29} as={wgate*0.29} pd={2*wgate+0.58} ps={2*wgate+0.58} $ 46 uA/um at Vsg 1.4 V and Vds 0.3 V, pfet_01v8 tt table: 0.15 V at 90 uA, well inside the cascode headroom
xgaten steern ckb intn vdd sky130_fd_pr__pfet_01v8 w={wgate} l=0.15 ad={wgate*0.29} as={wgate*0.29} pd={2*wgate+0.58} ps={2*wgate+0.58} $ as xgatep
xdumpp steerp ck vdd vdd sky130_fd_pr__pfet_01v8 w={wgate} l=0.15 ad={wgate*0.29} as={wgate*0.29} pd={2*wgate+0.58} ps={2*wgate+0.58} $ as xgatep
xdumpn steern ck vdd vdd sky130_fd_pr__pfet_01v8 w={wgate} l=0.15 ad={wgate*0.29} as={wgate*0.29} pd={2*wgate+0.58} ps={2*wgate+0.58} $ as xgatep
xckbn ckb ck vss vss sky130_fd_pr__nfet_01v8 w={wclockn} l=0.15 ad={wclockn*0.29} as={wclockn*0.29} pd={2*wclockn+0.58} ps={2*wclockn+0.58} $ fan-out-of-4 delays 63 and 71 ps, delay tt table Wn 1 ratio 2
xckbp ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w={wclockp} l=0.15 ad={wclockp*0.29} as={wclockp*0.29} pd={2*wclockp+0.58} ps={2*wclockp+0.58} $ as xckbn

* reset to vdd
xrstp intp rst vdd vdd sky130_fd_pr__pfet_01v8 w={wreset} l=0.15 ad={wreset*0.29} as={wreset*0.29} pd={2*wreset+0.58} ps={2*wreset+0.58} $ 16 um: after windows of +-0.45 V the reset leaves 0.74 mV of difference at tt and 1.2 mV at ss
xrstn intn rst vdd vdd sky130_fd_pr__pfet_01v8 w={wreset} l=0.15 ad={wreset*0.29} as={wreset*0.29} pd={2*wreset+0.58} ps={2*wreset+0.58} $ as xrstp
xeq intp rst intn vdd sky130_fd_pr__pfet_01v8 w={wequal} l=0.15 ad={wequal*0.29} as={wequal*0.29} pd={2*wequal+0.58} ps={2*wequal+0.58} $ 12 um across the two sides, so the differential clears ahead of the common mode

* integrating capacitors
xcp intp vss sky130_fd_pr__cap_mim_m3_1 w={sidecap} l={sidecap} $ 249 fF at tt plus about 60 fF of devices and wire: Gm T/C 0.555 and droop 0.25 V at tt
xcn intn vss sky130_fd_pr__cap_mim_m3_1 w={sidecap} l={sidecap} $ as xcp
cw_intp intp vss 8f $ estimated wire load
cw_intn intn vss 8f $ estimated wire load
.ends integ
