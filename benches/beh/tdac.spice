.subckt tdac seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 bin0 bin1 bin2 bin3 bin4 idacp idacn iunit ck vdd vss unit=0.3646u
rload iunit vss 100k

* units on the idacp side, steered at constant total
bsegments segments vss V = u(v(seg0) - 0.5 * v(vdd)) + u(v(seg1) - 0.5 * v(vdd)) + u(v(seg2) - 0.5 * v(vdd)) + u(v(seg3) - 0.5 * v(vdd)) + u(v(seg4) - 0.5 * v(vdd))
+ + u(v(seg5) - 0.5 * v(vdd)) + u(v(seg6) - 0.5 * v(vdd)) + u(v(seg7) - 0.5 * v(vdd)) + u(v(seg8) - 0.5 * v(vdd)) + u(v(seg9) - 0.5 * v(vdd))
+ + u(v(seg10) - 0.5 * v(vdd)) + u(v(seg11) - 0.5 * v(vdd)) + u(v(seg12) - 0.5 * v(vdd)) + u(v(seg13) - 0.5 * v(vdd)) + u(v(seg14) - 0.5 * v(vdd))
bunits units vss V = 32 * v(segments) + 1 * u(v(bin0) - 0.5 * v(vdd)) + 2 * u(v(bin1) - 0.5 * v(vdd))
+ + 4 * u(v(bin2) - 0.5 * v(vdd)) + 8 * u(v(bin3) - 0.5 * v(vdd)) + 16 * u(v(bin4) - 0.5 * v(vdd))
bsteerp idacp vss I = 0.5 * (1 + tanh(20 * (v(ck) - 0.5 * v(vdd)))) * {unit} * v(units)
bsteern idacn vss I = 0.5 * (1 + tanh(20 * (v(ck) - 0.5 * v(vdd)))) * {unit} * (511 - v(units))
.ends tdac
