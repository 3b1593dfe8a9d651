.subckt tspc d clk q vdd vss
+ wsample=1 wprecharge=1 wevaluate=2 wlatchp=1.5 wlatchn=0.42 wqn=0.65 wqp=1.3

* sampling stage, transparent while clk is low
xinp stack1 d vdd vdd sky130_fd_pr__pfet_01v8 w={wsample} l=0.15 ad={wsample*0.15} as={wsample*0.29} pd={wsample+0.3} ps={2*wsample+0.58} $ two in series charge stage1 well inside a 500 ps low phase at ss, pfet_01v8 ss table: 124 uA/um
xclkp stage1 clk stack1 vdd sky130_fd_pr__pfet_01v8 w={wsample} l=0.15 ad={wsample*0.29} as={wsample*0.15} pd={2*wsample+0.58} ps={wsample+0.3} $ same width as xinp, pfet_01v8 ss table: 124 uA/um
xinn stage1 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width still outdrives the pfet pair twice, nfet_01v8 tt table: 452 uA/um

* precharged stage
xpre stage2 clk vdd vdd sky130_fd_pr__pfet_01v8 w={wprecharge} l=0.15 ad={wprecharge*0.29} as={wprecharge*0.29} pd={2*wprecharge+0.58} ps={2*wprecharge+0.58} $ recharges stage2 in under 100 ps at ss, pfet_01v8 ss table: 124 uA/um
xeval stage2 stage1 stack2 vss sky130_fd_pr__nfet_01v8 w={wevaluate} l=0.15 ad={wevaluate*0.29} as={wevaluate*0.15} pd={2*wevaluate+0.58} ps={wevaluate+0.3} $ five times the output stack, so stage2 falls before qb dips far, nfet_01v8 tt table: 452 uA/um
xfoot stack2 clk vss vss sky130_fd_pr__nfet_01v8 w={wevaluate} l=0.15 ad={wevaluate*0.15} as={wevaluate*0.29} pd={wevaluate+0.3} ps={2*wevaluate+0.58} $ same width as xeval, nfet_01v8 tt table: 452 uA/um

* output latch, transparent while clk is high
xlatp qb stage2 vdd vdd sky130_fd_pr__pfet_01v8 w={wlatchp} l=0.15 ad={wlatchp*0.29} as={wlatchp*0.29} pd={2*wlatchp+0.58} ps={2*wlatchp+0.58} $ restores qb after the evaluation race, pfet_01v8 tt table: 150 uA/um
xlatclk qb clk stack3 vss sky130_fd_pr__nfet_01v8 w={wlatchn} l=0.15 ad={wlatchn*0.29} as={wlatchn*0.15} pd={2*wlatchn+0.58} ps={wlatchn+0.3} $ minimum width holds the qb dip near 0.36 V while stage2 falls, nfet_01v8 tt table: 452 uA/um
xlatn stack3 stage2 vss vss sky130_fd_pr__nfet_01v8 w={wlatchn} l=0.15 ad={wlatchn*0.15} as={wlatchn*0.29} pd={wlatchn+0.3} ps={2*wlatchn+0.58} $ same width as xlatclk, nfet_01v8 tt table: 452 uA/um

* output inverter
xqn q qb vss vss sky130_fd_pr__nfet_01v8 w={wqn} l=0.15 ad={wqn*0.29} as={wqn*0.29} pd={2*wqn+0.58} ps={2*wqn+0.58} $ inv Wn 0.65 Wp/Wn 2, tt delay table: 66 ps at fan-out 4
xqp q qb vdd vdd sky130_fd_pr__pfet_01v8 w={wqp} l=0.15 ad={wqp*0.29} as={wqp*0.29} pd={2*wqp+0.58} ps={2*wqp+0.58} $ inv Wn 0.65 Wp/Wn 2, tt delay table: 73 ps rising at fan-out 4

cw_q q vss 1f $ estimated wire load
.ends tspc
