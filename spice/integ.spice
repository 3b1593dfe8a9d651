.subckt integ inp inn intp intn ck rst idacp idacn ibias vdd vss
+ win=20 lin=0.15 ldeg=4.9 mtail=4 wswitch=8 wreset=16 wequal=4 wcascode=40 lcascode=0.15 wgate=4 wclockn=1 wclockp=2
+ wkeep=0.5 ltop=26 lbottom=40 wdecouple=8 sidecap=11

* degenerated input pair
xinp intn inp sp vss sky130_fd_pr__nfet_01v8_lvt w={win} l={lin} ad={win*0.29} as={win*0.29} pd={2*win+0.58} ps={2*win+0.58} $ first cut
xinn intp inn sn vss sky130_fd_pr__nfet_01v8_lvt w={win} l={lin} ad={win*0.29} as={win*0.29} pd={2*win+0.58} ps={2*win+0.58} $ first cut
xdegp sp mid vss sky130_fd_pr__res_high_po_0p69 l={ldeg} $ first cut
xdegn mid sn vss sky130_fd_pr__res_high_po_0p69 l={ldeg} $ first cut

* switched split tails
xswp sp ck tp vss sky130_fd_pr__nfet_01v8 w={wswitch} l=0.15 ad={wswitch*0.29} as={wswitch*0.29} pd={2*wswitch+0.58} ps={2*wswitch+0.58} $ first cut
xswn sn ck tn vss sky130_fd_pr__nfet_01v8 w={wswitch} l=0.15 ad={wswitch*0.29} as={wswitch*0.29} pd={2*wswitch+0.58} ps={2*wswitch+0.58} $ first cut
xtailp tp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m={mtail} ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA/um of integ_bias
xtailn tn ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m={mtail} ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA/um of integ_bias

* cascode bias at 0.6 vdd
xbiastop vdd casbias vss sky130_fd_pr__res_high_po_0p35 l={ltop} $ first cut
xbiasbottom casbias vss vss sky130_fd_pr__res_high_po_0p35 l={lbottom} $ first cut
xdecouple vss casbias vss vss sky130_fd_pr__nfet_01v8 w={wdecouple} l={wdecouple} ad={wdecouple*0.29} as={wdecouple*0.29} pd={2*wdecouple+0.58} ps={2*wdecouple+0.58} $ first cut

* dac cascodes run all the time, so idacp and idacn never move
xcasp steerp casbias idacp vss sky130_fd_pr__nfet_01v8 w={wcascode} l={lcascode} ad={wcascode*0.29} as={wcascode*0.29} pd={2*wcascode+0.58} ps={2*wcascode+0.58} $ first cut
xcasn steern casbias idacn vss sky130_fd_pr__nfet_01v8 w={wcascode} l={lcascode} ad={wcascode*0.29} as={wcascode*0.29} pd={2*wcascode+0.58} ps={2*wcascode+0.58} $ first cut
xkeepp idacp ibias vss vss sky130_fd_pr__nfet_01v8 w={wkeep} l=1 ad={wkeep*0.29} as={wkeep*0.29} pd={2*wkeep+0.58} ps={2*wkeep+0.58} $ first cut
xkeepn idacn ibias vss vss sky130_fd_pr__nfet_01v8 w={wkeep} l=1 ad={wkeep*0.29} as={wkeep*0.29} pd={2*wkeep+0.58} ps={2*wkeep+0.58} $ first cut

* cascode drains go to the integrating nodes while ck is high and to vdd otherwise
xgatep steerp ckb intp vdd sky130_fd_pr__pfet_01v8 w={wgate} l=0.15 ad={wgate*0.29} as={wgate*0.29} pd={2*wgate+0.58} ps={2*wgate+0.58} $ first cut
xgaten steern ckb intn vdd sky130_fd_pr__pfet_01v8 w={wgate} l=0.15 ad={wgate*0.29} as={wgate*0.29} pd={2*wgate+0.58} ps={2*wgate+0.58} $ first cut
xdumpp steerp ck vdd vdd sky130_fd_pr__pfet_01v8 w={wgate} l=0.15 ad={wgate*0.29} as={wgate*0.29} pd={2*wgate+0.58} ps={2*wgate+0.58} $ first cut
xdumpn steern ck vdd vdd sky130_fd_pr__pfet_01v8 w={wgate} l=0.15 ad={wgate*0.29} as={wgate*0.29} pd={2*wgate+0.58} ps={2*wgate+0.58} $ first cut
xckbn ckb ck vss vss sky130_fd_pr__nfet_01v8 w={wclockn} l=0.15 ad={wclockn*0.29} as={wclockn*0.29} pd={2*wclockn+0.58} ps={2*wclockn+0.58} $ first cut
xckbp ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w={wclockp} l=0.15 ad={wclockp*0.29} as={wclockp*0.29} pd={2*wclockp+0.58} ps={2*wclockp+0.58} $ first cut

* reset to vdd
xrstp intp rst vdd vdd sky130_fd_pr__pfet_01v8 w={wreset} l=0.15 ad={wreset*0.29} as={wreset*0.29} pd={2*wreset+0.58} ps={2*wreset+0.58} $ first cut
xrstn intn rst vdd vdd sky130_fd_pr__pfet_01v8 w={wreset} l=0.15 ad={wreset*0.29} as={wreset*0.29} pd={2*wreset+0.58} ps={2*wreset+0.58} $ first cut
xeq intp rst intn vdd sky130_fd_pr__pfet_01v8 w={wequal} l=0.15 ad={wequal*0.29} as={wequal*0.29} pd={2*wequal+0.58} ps={2*wequal+0.58} $ first cut

* integrating capacitors
xcp intp vss sky130_fd_pr__cap_mim_m3_1 w={sidecap} l={sidecap} $ first cut, about 250 fF
xcn intn vss sky130_fd_pr__cap_mim_m3_1 w={sidecap} l={sidecap} $ first cut, about 250 fF
cw_intp intp vss 8f $ estimated wire load
cw_intn intn vss 8f $ estimated wire load
.ends integ
