.subckt demux4 msb lsb err ck ld data0 data1 data2 data3 data4 data5 data6 data7 err_out vdd vss

* shift on the phase clock, newest first
xshiftm1 msb ck m1 vdd vss tspc
xshiftl1 lsb ck l1 vdd vss tspc
xshiftm2 m1 ck m2 vdd vss tspc
xshiftl2 l1 ck l2 vdd vss tspc
xshiftm3 m2 ck m3 vdd vss tspc
xshiftl3 l2 ck l3 vdd vss tspc
xshiftm4 m3 ck m4 vdd vss tspc
xshiftl4 l3 ck l4 vdd vss tspc
xshifterr err ck e1 vdd vss tspc

* load on ld, oldest symbol in data0 and data1
xloadl4 l4 ld data0 vdd vss tspc
xloadm4 m4 ld data1 vdd vss tspc
xloadl3 l3 ld data2 vdd vss tspc
xloadm3 m3 ld data3 vdd vss tspc
xloadl2 l2 ld data4 vdd vss tspc
xloadm2 m2 ld data5 vdd vss tspc
xloadl1 l1 ld data6 vdd vss tspc
xloadm1 m1 ld data7 vdd vss tspc
xloaderr e1 ld err_out vdd vss tspc
.ends demux4
