.subckt strongarm inp inn outp outn clk vdd vss
.model swtrack sw vt=0.9 vh=0.05 ron=1k roff=1e12

* inputs tracked while clk is low and held from its rising edge
strackp inp holdp vdd clk swtrack
strackn inn holdn vdd clk swtrack
cholldp holdp vss 5f
cholldn holdn vss 5f

* the side whose input is lower keeps its output high
bdecide decide vss V = tanh(500 * (v(holdp) - v(holdn)))
bfire fire vss V = 0.5 * (1 + tanh(20 * (v(clk) - 0.5 * v(vdd))))
bdrivep drivep vss V = v(vdd) * (1 - v(fire) * max(0, -v(decide)))
bdriven driven vss V = v(vdd) * (1 - v(fire) * max(0, v(decide)))
rdrivep drivep outp 2k
rdriven driven outn 2k
coutp outp vss 10f
coutn outn vss 10f
.ends strongarm
