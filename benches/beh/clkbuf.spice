.subckt clkbuf ck ckb ck_e ck_o sa_e sa_o rst_e rst_o ld_e ld_o clk250 vdd vss
cpinck ck vss 20f
cpinckb ckb vss 20f

* two sharpened stages of about 25 ps each
bearly1 early1e vss V = 0.5 * v(vdd) * (1 + tanh(20 * (v(ck) - 0.5 * v(vdd))))
bearly2 early1o vss V = 0.5 * v(vdd) * (1 + tanh(20 * (v(ckb) - 0.5 * v(vdd))))
rearlye early1e earlye 1k
rearlyo early1o earlyo 1k
cearlye earlye vss 36f
cearlyo earlyo vss 36f
bphasee phasee vss V = 0.5 * v(vdd) * (1 + tanh(20 * (v(earlye) - 0.5 * v(vdd))))
bphaseo phaseo vss V = 0.5 * v(vdd) * (1 + tanh(20 * (v(earlyo) - 0.5 * v(vdd))))
rphasee phasee late1e 1k
rphaseo phaseo late1o 1k
clate1e late1e vss 36f
clate1o late1o vss 36f

* tails, strongarm edges and their complements
bcke drivecke vss V = 0.5 * v(vdd) * (1 + tanh(20 * (v(late1e) - 0.5 * v(vdd))))
bcko drivecko vss V = 0.5 * v(vdd) * (1 + tanh(20 * (v(late1o) - 0.5 * v(vdd))))
bsae drivesae vss V = 0.5 * v(vdd) * (1 - tanh(20 * (v(late1e) - 0.5 * v(vdd))))
bsao drivesao vss V = 0.5 * v(vdd) * (1 - tanh(20 * (v(late1o) - 0.5 * v(vdd))))
rcke drivecke ck_e 100
rcko drivecko ck_o 100
rsae drivesae sa_e 100
rsao drivesao sa_o 100

* reset low from 40 ps after the strongarm edge until the early copy of the next window
bdelaye delaye vss V = 0.5 * v(vdd) * (1 + tanh(20 * (v(late1e) - 0.5 * v(vdd))))
bdelayo delayo vss V = 0.5 * v(vdd) * (1 + tanh(20 * (v(late1o) - 0.5 * v(vdd))))
rdelaye delaye late2e 1k
rdelayo delayo late2o 1k
clate2e late2e vss 58f
clate2o late2o vss 58f
brste driverste vss V = v(vdd) * max(0.5 * (1 + tanh(20 * (v(earlye) - 0.5 * v(vdd)))), 0.5 * (1 + tanh(20 * (v(late2e) - 0.5 * v(vdd)))))
brsto driversto vss V = v(vdd) * max(0.5 * (1 + tanh(20 * (v(earlyo) - 0.5 * v(vdd)))), 0.5 * (1 + tanh(20 * (v(late2o) - 0.5 * v(vdd)))))
rrste driverste rst_e 100
rrsto driversto rst_o 100

* divide by four, then load clocks half a period apart
xdivide1 twist phasee count1 vdd vss tspc
xdivide2 count1 phasee count2 vdd vss tspc
btwist twist vss V = 0.5 * v(vdd) * (1 - tanh(20 * (v(count2) - 0.5 * v(vdd))))
bclk250 driveclk250 vss V = 0.5 * v(vdd) * (1 + tanh(20 * (v(count2) - 0.5 * v(vdd))))
rclk250 driveclk250 clk250 100
xloade count2 phaseo loade vdd vss tspc
xloado loade phasee loado vdd vss tspc
blde drivelde vss V = 0.5 * v(vdd) * (1 + tanh(20 * (v(loade) - 0.5 * v(vdd))))
bldo driveldo vss V = 0.5 * v(vdd) * (1 + tanh(20 * (v(loado) - 0.5 * v(vdd))))
rlde drivelde ld_e 100
rldo driveldo ld_o 100
.ends clkbuf
