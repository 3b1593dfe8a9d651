.subckt integ inp inn intp intn ck rst idacp idacn ibias vdd vss
+ win=20 lin=0.15 ldeg=4.9 mtail=4 wswitch=8 wreset=16 wequal=4 wdac=4 sidecap=11

* degenerated input pair
xinp intn inp sp vss sky130_fd_pr__nfet_01v8_lvt w={win} l={lin} ad={win*0.29} as={win*0.29} pd={2*win+0.58} ps={2*win+0.58} $ first cut from kit model
xinn intp inn sn vss sky130_fd_pr__nfet_01v8_lvt w={win} l={lin} ad={win*0.29} as={win*0.29} pd={2*win+0.58} ps={2*win+0.58} $ first cut from kit model
xdegp sp mid vss sky130_fd_pr__res_high_po_0p69 l={ldeg} $ first cut from kit model
xdegn mid sn vss sky130_fd_pr__res_high_po_0p69 l={ldeg} $ first cut from kit model

* switched split tails
xswp sp ck tp vss sky130_fd_pr__nfet_01v8 w={wswitch} l=0.15 ad={wswitch*0.29} as={wswitch*0.29} pd={2*wswitch+0.58} ps={2*wswitch+0.58} $ first cut from kit model
xswn sn ck tn vss sky130_fd_pr__nfet_01v8 w={wswitch} l=0.15 ad={wswitch*0.29} as={wswitch*0.29} pd={2*wswitch+0.58} ps={2*wswitch+0.58} $ first cut from kit model
xtailp tp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m={mtail} ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA/um of integ_bias
xtailn tn ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m={mtail} ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA/um of integ_bias

* dac current enters while integrating
xdacp intp ck idacp vss sky130_fd_pr__nfet_01v8 w={wdac} l=0.15 ad={wdac*0.29} as={wdac*0.29} pd={2*wdac+0.58} ps={2*wdac+0.58} $ first cut from kit model
xdacn intn ck idacn vss sky130_fd_pr__nfet_01v8 w={wdac} l=0.15 ad={wdac*0.29} as={wdac*0.29} pd={2*wdac+0.58} ps={2*wdac+0.58} $ first cut from kit model

* reset to vdd
xrstp intp rst vdd vdd sky130_fd_pr__pfet_01v8 w={wreset} l=0.15 ad={wreset*0.29} as={wreset*0.29} pd={2*wreset+0.58} ps={2*wreset+0.58} $ first cut from kit model
xrstn intn rst vdd vdd sky130_fd_pr__pfet_01v8 w={wreset} l=0.15 ad={wreset*0.29} as={wreset*0.29} pd={2*wreset+0.58} ps={2*wreset+0.58} $ first cut from kit model
xeq intp rst intn vdd sky130_fd_pr__pfet_01v8 w={wequal} l=0.15 ad={wequal*0.29} as={wequal*0.29} pd={2*wequal+0.58} ps={2*wequal+0.58} $ first cut from kit model

* integrating capacitors
xcp intp vss sky130_fd_pr__cap_mim_m3_1 w={sidecap} l={sidecap} $ first cut, about 250 fF
xcn intn vss sky130_fd_pr__cap_mim_m3_1 w={sidecap} l={sidecap} $ first cut, about 250 fF
cw_intp intp vss 8f $ estimated wire load
cw_intn intn vss 8f $ estimated wire load
.ends integ
