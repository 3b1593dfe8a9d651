.subckt ctle inp inn outp outn code0 code1 code2 code3 short_en vtt ibias vdd vss adc=0.7 boost=4 rdeg=3k cunit=14f vsat=0.45
.model swcode sw vt=0.9 vh=0.05 ron=1 roff=1e12

rbias ibias vss 5k
bdrive drive vss V = (v(inp) - v(inn)) * 0.5 * (1 - tanh(20 * (v(short_en) - 0.5 * v(vdd))))

* degeneration zero moved by the code capacitors
rseries drive zero {rdeg}
rshunt zero vss {rdeg / (boost - 1)}
cbit0 drive node0 {cunit}
cbit1 drive node1 {2 * cunit}
cbit2 drive node2 {4 * cunit}
cbit3 drive node3 {8 * cunit}
sbit0 node0 zero code0 vss swcode
sbit1 node1 zero code1 vss swcode
sbit2 node2 zero code2 vss swcode
sbit3 node3 zero code3 vss swcode

* output with compression and a 3 GHz pole
boutp drivep vss V = 0.62 * v(vdd) + 0.5 * vsat * tanh(adc * boost * v(zero) / vsat)
boutn driven vss V = 0.62 * v(vdd) - 0.5 * vsat * tanh(adc * boost * v(zero) / vsat)
rloadp drivep outp 500
rloadn driven outn 500
cloadp outp vss 100f
cloadn outn vss 100f
.ends ctle
