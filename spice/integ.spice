.subckt integ inp inn intp intn ck rst idacp idacn ibias vdd vss
+ win=20 lin=0.15 ldeg=4.9 mtail=11 wsteer=12 wspill=12 wreset=16 wequal=12 wcascode=40 lcascode=0.15
+ wsteerclockn=12 wsteerclockp=28 wspillclockn=3 wspillclockp=8 wneut=2 wkeep=0.6 wlocal=2 wmirror=8 lmirror=2 wdiode=2.5 ltail=0.5 wtail=2 ltop=26 lbottom=40 wdecouple=8 sidecap=7.5

* degenerated input pair
xinp sumn inp sp vss sky130_fd_pr__nfet_01v8_lvt w={win} l={lin} ad={win*0.29} as={win*0.29} pd={2*win+0.58} ps={2*win+0.58} $ 7.7 uA/um at balance, gm/ID 17 at L 0.15, nfet_01v8_lvt tt table; wide for a low vgs, so the low side keeps its source above the tail at the top code
xinn sump inn sn vss sky130_fd_pr__nfet_01v8_lvt w={win} l={lin} ad={win*0.29} as={win*0.29} pd={2*win+0.58} ps={2*win+0.58} $ as xinp
xdegp sp mid vss sky130_fd_pr__res_high_po_0p69 l={ldeg} $ 2.84 kohm with its heads; the pair then has Gm 293 uS and tail over Gm 1.05 V at tt
xdegn mid sn vss sky130_fd_pr__res_high_po_0p69 l={ldeg} $ as xdegp

* neutralising capacitors
* The source nodes lift the pair's gain above its DC value for some 40 ps after an input edge, so an
* input just before the window took charge away inside it and one just before its end added 1.7 times
* too much. A small capacitor from each gate to its own summing node cancels that first moment.
xneutp inp sumn sky130_fd_pr__cap_mim_m3_1 w={wneut} l={wneut} $ 2 um square, about 8 fF, near the first moment of the pair's excess gm estimated from the lobes of hs(t) at ss; 1.5 um left about half of the lobe before the window, and with the W/L 44 tails 2.5 um put 0.053 of the integral outside the window against 0.045
xneutn inn sump sky130_fd_pr__cap_mim_m3_1 w={wneut} l={wneut} $ as xneutp

* local tail bias at a third of integ_bias's density
* The tails take their gate from a local diode, which lowers their vdsat without the wide L 1 tails
* whose source capacitance bent hs(t). They never switch, so their channel charge leaves this gate alone.
xlocalref localmirror ibias vss vss sky130_fd_pr__nfet_01v8 w={wlocal} l=1 ad={wlocal*0.29} as={wlocal*0.29} pd={2*wlocal+0.58} ps={2*wlocal+0.58} $ 18 uA at tt, integ_bias at L 1 like the dacbias replica, so the tails keep tracking VDD/R
xlocalmirror localmirror localmirror vdd vdd sky130_fd_pr__pfet_01v8 w={wmirror} l={lmirror} ad={wmirror*0.29} as={wmirror*0.29} pd={2*wmirror+0.58} ps={2*wmirror+0.58} $ 2.3 uA/um at L 2, 16 um2 against mismatch of the channel's tail current
xlocalcopy localbias localmirror vdd vdd sky130_fd_pr__pfet_01v8 w={wmirror} l={lmirror} ad={wmirror*0.29} as={wmirror*0.29} pd={2*wmirror+0.58} ps={2*wmirror+0.58} $ as xlocalmirror
xlocaldiode localbias localbias vss vss sky130_fd_pr__nfet_01v8 w={wdiode} l={ltail} ad={wdiode*0.29} as={wdiode*0.29} pd={2*wdiode+0.58} ps={2*wdiode+0.58} $ 3.7 uA a square at L 0.5, as 1.85 uA/um would be at L 1: the tails' and keepers' reference
xlocaldecouple vss localbias vss vss sky130_fd_pr__nfet_01v8 w={wdecouple} l={wdecouple} ad={wdecouple*0.29} as={wdecouple*0.29} pd={2*wdecouple+0.58} ps={2*wdecouple+0.58} $ 0.5 pF of gate against the tails' drain edges

* split tails, on all the time
xtailp sp localbias vss vss sky130_fd_pr__nfet_01v8 w={wtail} l={ltail} m={mtail} mult={mtail} ad={wtail*0.29} as={wtail*0.29} pd={2*wtail+0.58} ps={2*wtail+0.58} $ 152 uA a side at tt, W/L 44 and 8.8 times xlocaldiode, at a third of integ_bias's density: the low side keeps 36 mV over vdsat at the top code at ss. L 0.5 halves the drain area on the pair's sources against L 1 at the same W/L
xtailn sn localbias vss vss sky130_fd_pr__nfet_01v8 w={wtail} l={ltail} m={mtail} mult={mtail} ad={wtail*0.29} as={wtail*0.29} pd={2*wtail+0.58} ps={2*wtail+0.58} $ as xtailp

* cascode bias at 0.6 vdd
xbiastop vdd casbias vss sky130_fd_pr__res_high_po_0p35 l={ltop} $ 26.9 kohm with heads, 27 uA through the divider
xbiasbottom casbias vss vss sky130_fd_pr__res_high_po_0p35 l={lbottom} $ 40.8 kohm with heads
xdecouple vss casbias vss vss sky130_fd_pr__nfet_01v8 w={wdecouple} l={wdecouple} ad={wdecouple*0.29} as={wdecouple*0.29} pd={2*wdecouple+0.58} ps={2*wdecouple+0.58} $ 0.5 pF of gate against the cascode drain edges

* dac cascodes
* The dac current is never switched below the cascodes. Switching there left the unit drains to
* recharge through the cascode in every window and lost a quarter of the differential charge.
xcasp sump casbias idacp vss sky130_fd_pr__nfet_01v8 w={wcascode} l={lcascode} ad={wcascode*0.29} as={wcascode*0.29} pd={2*wcascode+0.58} ps={2*wcascode+0.58} $ 2.2 uA/um at code 0, gm/ID 19 at L 0.15, nfet_01v8 tt table; wide, so idacp stays near 0.45 V and the tdac units saturated at the top code
xcasn sumn casbias idacn vss sky130_fd_pr__nfet_01v8 w={wcascode} l={lcascode} ad={wcascode*0.29} as={wcascode*0.29} pd={2*wcascode+0.58} ps={2*wcascode+0.58} $ as xcasp
xkeepp idacp localbias vss vss sky130_fd_pr__nfet_01v8 w={wkeep} l={ltail} ad={wkeep*0.29} as={wkeep*0.29} pd={2*wkeep+0.58} ps={2*wkeep+0.58} $ 4 uA at the tails' density: a side with no unit steered to it does not float
xkeepn idacn localbias vss vss sky130_fd_pr__nfet_01v8 w={wkeep} l={ltail} ad={wkeep*0.29} as={wkeep*0.29} pd={2*wkeep+0.58} ps={2*wkeep+0.58} $ as xkeepp

* summing nodes to the integrating nodes while ck is high, to vdd otherwise
* The spill switches follow ckb through one more inverter. At the window's end the steering switches
* open before the spill closes, so the held integral never sees vdd through both. At its start both
* conduct for one stage, which ties the integrating nodes to vdd while the StrongARM precharges.
xsteerp sump ckb intp vdd sky130_fd_pr__pfet_01v8 w={wsteer} l=0.15 ad={wsteer*0.29} as={wsteer*0.29} pd={2*wsteer+0.58} ps={2*wsteer+0.58} $ 12 um: with up to 400 uA of pair and dac a side, the summing node sat 65 mV below the integrating node mid-window at ss in the impulse deck
xsteern sumn ckb intn vdd sky130_fd_pr__pfet_01v8 w={wsteer} l=0.15 ad={wsteer*0.29} as={wsteer*0.29} pd={2*wsteer+0.58} ps={2*wsteer+0.58} $ as xsteerp
xspillp sump ckd vdd vdd sky130_fd_pr__pfet_01v8 w={wspill} l=0.15 ad={wspill*0.29} as={wspill*0.29} pd={2*wspill+0.58} ps={2*wspill+0.58} $ as xsteerp, so the summing node sits within 70 mV of the same level in both halves
xspilln sumn ckd vdd vdd sky130_fd_pr__pfet_01v8 w={wspill} l=0.15 ad={wspill*0.29} as={wspill*0.29} pd={2*wspill+0.58} ps={2*wspill+0.58} $ as xspillp

* local steering clock
xckbn ckb ck vss vss sky130_fd_pr__nfet_01v8 w={wsteerclockn} l=0.15 ad={wsteerclockn*0.29} as={wsteerclockn*0.29} pd={2*wsteerclockn+0.58} ps={2*wsteerclockn+0.58} $ 12 um against the wire load on ckb, so the window opens sooner after ck rises
xckbp ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w={wsteerclockp} l=0.15 ad={wsteerclockp*0.29} as={wsteerclockp*0.29} pd={2*wsteerclockp+0.58} ps={2*wsteerclockp+0.58} $ 28 um, so that ckb rises ahead of sa by 10 ps or more at tt and ss with the estimated wire loads; at 20 um it led by 7.7 ps at tt
xckdn ckd ckb vss vss sky130_fd_pr__nfet_01v8 w={wspillclockn} l=0.15 ad={wspillclockn*0.29} as={wspillclockn*0.29} pd={2*wspillclockn+0.58} ps={2*wspillclockn+0.58} $ slow on purpose: the spill stays on some 45 ps into the steering at ss, while the StrongARM precharges, so its kick goes to vdd
xckdp ckd ckb vdd vdd sky130_fd_pr__pfet_01v8 w={wspillclockp} l=0.15 ad={wspillclockp*0.29} as={wspillclockp*0.29} pd={2*wspillclockp+0.58} ps={2*wspillclockp+0.58} $ as xckdn

* reset to vdd
xrstp intp rst vdd vdd sky130_fd_pr__pfet_01v8 w={wreset} l=0.15 ad={wreset*0.29} as={wreset*0.29} pd={2*wreset+0.58} ps={2*wreset+0.58} $ 16 um: after windows of +-0.45 V the reset leaves 0.74 mV of difference at tt and 1.2 mV at ss
xrstn intn rst vdd vdd sky130_fd_pr__pfet_01v8 w={wreset} l=0.15 ad={wreset*0.29} as={wreset*0.29} pd={2*wreset+0.58} ps={2*wreset+0.58} $ as xrstp
xeq intp rst intn vdd sky130_fd_pr__pfet_01v8 w={wequal} l=0.15 ad={wequal*0.29} as={wequal*0.29} pd={2*wequal+0.58} ps={2*wequal+0.58} $ 12 um across the two sides, so the differential clears ahead of the common mode

* integrating capacitors
xcp intp vss sky130_fd_pr__cap_mim_m3_1 w={sidecap} l={sidecap} $ 7.5 um square, about 115 fF at tt plus about 130 fF of summing node, devices and wire: Gm T/C 0.53 at tt, 0.41 at ss and 0.66 at ff, droop 0.40 V at tt and 0.58 V at ff
xcn intn vss sky130_fd_pr__cap_mim_m3_1 w={sidecap} l={sidecap} $ as xcp
cw_intp intp vss 8f $ estimated wire load
cw_intn intn vss 8f $ estimated wire load
cw_sump sump vss 6f $ estimated wire load, about 40 um of metal 1 and 2 from the pair and cascode drains to the steering and spill switches in a drawn quad
cw_sumn sumn vss 6f $ as cw_sump
cw_ckb ckb vss 10f $ estimated wire load, about 70 um: ckb runs from the local inverter to both steering gates and the spill inverter across the integrator's width in a drawn quad
cw_ckd ckd vss 6f $ estimated wire load, about 40 um to the two spill gates
.ends integ
