.subckt slicer inp inn ck sa rst ibias iunit
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 bin0 bin1 bin2 bin3 bin4
+ q qb vdd vss
xinteg inp inn intp intn ck rst idacp idacn ibias vdd vss integ
xdac seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 bin0 bin1 bin2 bin3 bin4 idacp idacn iunit ck vdd vss tdac
xlatch intp intn outp outn sa vdd vss strongarm
xhold outn outp q qb vdd vss srlatch
.ends slicer
