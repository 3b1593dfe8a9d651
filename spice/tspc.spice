.subckt tspc d clk q vdd vss wsample=1 wprecharge=1 wevaluate=2 wlatchp=1.5 wlatchn=0.42 wqn=0.65 wqp=1.3

* sampling stage, transparent while clk is low
xinp stack1 d vdd vdd sky130_fd_pr__pfet_01v8 w={wsample} l=0.15 ad={wsample*0.29} as={wsample*0.29} pd={2*wsample+0.58} ps={2*wsample+0.58} $ placeholder
xclkp stage1 clk stack1 vdd sky130_fd_pr__pfet_01v8 w={wsample} l=0.15 ad={wsample*0.29} as={wsample*0.29} pd={2*wsample+0.58} ps={2*wsample+0.58} $ placeholder
xinn stage1 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ placeholder

* precharged stage
xpre stage2 clk vdd vdd sky130_fd_pr__pfet_01v8 w={wprecharge} l=0.15 ad={wprecharge*0.29} as={wprecharge*0.29} pd={2*wprecharge+0.58} ps={2*wprecharge+0.58} $ placeholder
xeval stage2 stage1 stack2 vss sky130_fd_pr__nfet_01v8 w={wevaluate} l=0.15 ad={wevaluate*0.29} as={wevaluate*0.29} pd={2*wevaluate+0.58} ps={2*wevaluate+0.58} $ placeholder
xfoot stack2 clk vss vss sky130_fd_pr__nfet_01v8 w={wevaluate} l=0.15 ad={wevaluate*0.29} as={wevaluate*0.29} pd={2*wevaluate+0.58} ps={2*wevaluate+0.58} $ placeholder

* output latch, transparent while clk is high
xlatp qb stage2 vdd vdd sky130_fd_pr__pfet_01v8 w={wlatchp} l=0.15 ad={wlatchp*0.29} as={wlatchp*0.29} pd={2*wlatchp+0.58} ps={2*wlatchp+0.58} $ placeholder
xlatclk qb clk stack3 vss sky130_fd_pr__nfet_01v8 w={wlatchn} l=0.15 ad={wlatchn*0.29} as={wlatchn*0.29} pd={2*wlatchn+0.58} ps={2*wlatchn+0.58} $ placeholder
xlatn stack3 stage2 vss vss sky130_fd_pr__nfet_01v8 w={wlatchn} l=0.15 ad={wlatchn*0.29} as={wlatchn*0.29} pd={2*wlatchn+0.58} ps={2*wlatchn+0.58} $ placeholder

xqn q qb vss vss sky130_fd_pr__nfet_01v8 w={wqn} l=0.15 ad={wqn*0.29} as={wqn*0.29} pd={2*wqn+0.58} ps={2*wqn+0.58} $ placeholder
xqp q qb vdd vdd sky130_fd_pr__pfet_01v8 w={wqp} l=0.15 ad={wqp*0.29} as={wqp*0.29} pd={2*wqp+0.58} ps={2*wqp+0.58} $ placeholder
.ends tspc
