* behavioural stand-ins with ideal sources, for decks run before the transistor front end exists

.subckt rx_term_beh padp padn vtt vdd vss
rtermp padp vtt 50
rtermn padn vtt 50
cpadp padp vss 200f
cpadn padn vss 200f
rupper vdd vtt 3.1k
rlower vtt vss 6.9k
cbypass vtt vss 20p
.ends rx_term_beh

.subckt ctle_beh inp inn outp outn code0 code1 code2 code3 short_en vtt ibias vdd vss
+ params: transconductance=20m degeneration=200 load=200 cload=265f cunit=0.2p

* degenerated transconductance
einput drive vss inp inn 1
rtransconductance drive source {1 / transconductance}
vsense source degenerate 0
rdegeneration degenerate vss {degeneration}

* binary boost bank
* an ngspice sw switch ignored its control pin in ac, so each bank switch is a conductance scaled by its code pin
bboost0 degenerate bank0 i = v(degenerate, bank0) * v(code0, vss) / v(vdd, vss)
cboost0 bank0 vss {cunit}
rleak0 bank0 vss 1g
bboost1 degenerate bank1 i = v(degenerate, bank1) * v(code1, vss) / v(vdd, vss)
cboost1 bank1 vss {2 * cunit}
rleak1 bank1 vss 1g
bboost2 degenerate bank2 i = v(degenerate, bank2) * v(code2, vss) / v(vdd, vss)
cboost2 bank2 vss {4 * cunit}
rleak2 bank2 vss 1g
bboost3 degenerate bank3 i = v(degenerate, bank3) * v(code3, vss) / v(vdd, vss)
cboost3 bank3 vss {8 * cunit}
rleak3 bank3 vss 1g

* load, output common mode and mute
fload vss output vsense 1
rload output vss {load}
cload output vss {cload}
boutp outp vss v = 0.62 * v(vdd, vss) + 0.5 * v(output, vss) * (1 - v(short_en, vss) / v(vdd, vss))
boutn outn vss v = 0.62 * v(vdd, vss) - 0.5 * v(output, vss) * (1 - v(short_en, vss) / v(vdd, vss))

rbias ibias vss 10k
rvtt vtt vss 1g
.ends ctle_beh
