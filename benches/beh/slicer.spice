.subckt slicer inp inn ck sa rst ibias iunit code0 code1 code2 code3 code4 code5 code6 code7 code8 q qb vdd vss
xinteg inp inn intp intn ck rst idacp idacn ibias vdd vss integ
xdac code0 code1 code2 code3 code4 code5 code6 code7 code8 idacp idacn iunit ck vdd vss tdac
xlatch intp intn outp outn sa vdd vss strongarm
xhold outn outp q qb vdd vss srlatch
.ends slicer
