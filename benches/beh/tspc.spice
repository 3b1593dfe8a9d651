.subckt tspc d clk q vdd vss
.model swclock sw vt=0.9 vh=0.05 ron=1k roff=1e12

* master tracks while clk is low, slave while clk is high
smaster d master vdd clk swclock
cmaster master vss 5f
bmaster mastered vss V = 0.5 * v(vdd) * (1 + tanh(20 * (v(master) - 0.5 * v(vdd))))
sslave mastered slave clk vss swclock
cslave slave vss 5f
bq driveq vss V = 0.5 * v(vdd) * (1 + tanh(20 * (v(slave) - 0.5 * v(vdd))))
rq driveq q 1k
cq q vss 10f
.ends tspc
