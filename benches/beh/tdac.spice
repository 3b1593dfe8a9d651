.subckt tdac code0 code1 code2 code3 code4 code5 code6 code7 code8 idacp idacn iunit ck vdd vss unit=0.3646u
rload iunit vss 100k

* offset-binary units: the sign bit inverted, steered at constant total
bunits units vss V = u(v(code0) - 0.5 * v(vdd)) + 2 * u(v(code1) - 0.5 * v(vdd)) + 4 * u(v(code2) - 0.5 * v(vdd))
+ + 8 * u(v(code3) - 0.5 * v(vdd)) + 16 * u(v(code4) - 0.5 * v(vdd)) + 32 * u(v(code5) - 0.5 * v(vdd))
+ + 64 * u(v(code6) - 0.5 * v(vdd)) + 128 * u(v(code7) - 0.5 * v(vdd)) + 256 * (1 - u(v(code8) - 0.5 * v(vdd)))
bsteerp idacp vss I = 0.5 * (1 + tanh(20 * (v(ck) - 0.5 * v(vdd)))) * {unit} * v(units)
bsteern idacn vss I = 0.5 * (1 + tanh(20 * (v(ck) - 0.5 * v(vdd)))) * {unit} * (511 - v(units))
.ends tdac
