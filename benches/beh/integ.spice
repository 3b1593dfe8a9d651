.subckt integ inp inn intp intn ck rst idacp idacn ibias vdd vss gm=336u itail=360u cint=280f
.model swreset sw vt=0.9 vh=0.05 ron=150 roff=1e12

rbias ibias vss 100k
cintp intp vss {cint}
cintn intn vss {cint}
sresetp intp vdd vdd rst swreset
sresetn intn vdd vdd rst swreset

* pair current drawn from the far-side node, so intp - intn follows inp - inn
bpairp intp vss I = 0.5 * (1 + tanh(20 * (v(ck) - 0.5 * v(vdd)))) * max(0, min({itail}, {itail / 2} - {gm / 2} * (v(inp) - v(inn))))
bpairn intn vss I = 0.5 * (1 + tanh(20 * (v(ck) - 0.5 * v(vdd)))) * max(0, min({itail}, {itail / 2} + {gm / 2} * (v(inp) - v(inn))))
rdacp idacp intp 1
rdacn idacn intn 1
.ends integ
