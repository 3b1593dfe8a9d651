.subckt rx_term padp padn vtt vdd vss
cpadp padp vss 200f
cpadn padn vss 200f
rtermp padp vtt 50
rtermn padn vtt 50
rtop vdd vtt 3.1k
rbottom vtt vss 6.9k
cvtt vtt vss 20p
.ends rx_term
