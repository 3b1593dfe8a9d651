.subckt demux4 msb lsb err ck ld data0 data1 data2 data3 data4 data5 data6 data7 err_out vdd vss
+ wdelayn=0.42 wdelayp=1 wlastn=2 wlastp=4.5 wqn=0.65 wqp=1.3

* local clocks
* ck and ld each pass four stages, so a decision that settles late in the reset half is still shifted on the next edge
* hold is not at risk because the SR latch keeps each decision until its next sa edge
xshift1n shiftclock1 ck vss vss sky130_fd_pr__nfet_01v8 w={wdelayn} l=0.15 ad={wdelayn*0.29} as={wdelayn*0.29} pd={2*wdelayn+0.58} ps={2*wdelayn+0.58} $ minimum width adds about 1.7 fF to the pin, inv Wn 0.42 Wp/Wn 2 tt delay table: 68 ps at fan-out 4
xshift1p shiftclock1 ck vdd vdd sky130_fd_pr__pfet_01v8 w={wdelayp} l=0.15 ad={wdelayp*0.29} as={wdelayp*0.29} pd={2*wdelayp+0.58} ps={2*wdelayp+0.58} $ Wp/Wn 2.4, pfet_01v8 tt table: 150 uA/um against 452 for nfet
xshift2n shiftclock2 shiftclock1 vss vss sky130_fd_pr__nfet_01v8 w={wdelayn} l=0.15 ad={wdelayn*0.29} as={wdelayn*0.29} pd={2*wdelayn+0.58} ps={2*wdelayn+0.58} $ delay stage, inv Wn 0.42 Wp/Wn 2 tt delay table: 68 ps at fan-out 4
xshift2p shiftclock2 shiftclock1 vdd vdd sky130_fd_pr__pfet_01v8 w={wdelayp} l=0.15 ad={wdelayp*0.29} as={wdelayp*0.29} pd={2*wdelayp+0.58} ps={2*wdelayp+0.58} $ Wp/Wn 2.4, pfet_01v8 tt table: 150 uA/um against 452 for nfet
xshift3n shiftclock3 shiftclock2 vss vss sky130_fd_pr__nfet_01v8 w={wdelayn} l=0.15 ad={wdelayn*0.29} as={wdelayn*0.29} pd={2*wdelayn+0.58} ps={2*wdelayn+0.58} $ delay stage, inv Wn 0.42 Wp/Wn 2 tt delay table: 68 ps at fan-out 4
xshift3p shiftclock3 shiftclock2 vdd vdd sky130_fd_pr__pfet_01v8 w={wdelayp} l=0.15 ad={wdelayp*0.29} as={wdelayp*0.29} pd={2*wdelayp+0.58} ps={2*wdelayp+0.58} $ Wp/Wn 2.4, pfet_01v8 tt table: 150 uA/um against 452 for nfet
xshift4n shiftclock shiftclock3 vss vss sky130_fd_pr__nfet_01v8 w={wlastn} l=0.15 ad={wlastn*0.29} as={wlastn*0.29} pd={2*wlastn+0.58} ps={2*wlastn+0.58} $ nine flop clocks, about 50 fF, inv Wn 2 Wp/Wn 2 tt delay table: 60 ps at fan-out 4
xshift4p shiftclock shiftclock3 vdd vdd sky130_fd_pr__pfet_01v8 w={wlastp} l=0.15 ad={wlastp*0.29} as={wlastp*0.29} pd={2*wlastp+0.58} ps={2*wlastp+0.58} $ Wp/Wn 2.25, inv Wn 2 Wp/Wn 2 tt delay table: 70 ps rising at fan-out 4

xload1n loadclock1 ld vss vss sky130_fd_pr__nfet_01v8 w={wdelayn} l=0.15 ad={wdelayn*0.29} as={wdelayn*0.29} pd={2*wdelayn+0.58} ps={2*wdelayn+0.58} $ minimum width adds about 1.7 fF to the pin, inv Wn 0.42 Wp/Wn 2 tt delay table: 68 ps at fan-out 4
xload1p loadclock1 ld vdd vdd sky130_fd_pr__pfet_01v8 w={wdelayp} l=0.15 ad={wdelayp*0.29} as={wdelayp*0.29} pd={2*wdelayp+0.58} ps={2*wdelayp+0.58} $ Wp/Wn 2.4, pfet_01v8 tt table: 150 uA/um against 452 for nfet
xload2n loadclock2 loadclock1 vss vss sky130_fd_pr__nfet_01v8 w={wdelayn} l=0.15 ad={wdelayn*0.29} as={wdelayn*0.29} pd={2*wdelayn+0.58} ps={2*wdelayn+0.58} $ delay stage, inv Wn 0.42 Wp/Wn 2 tt delay table: 68 ps at fan-out 4
xload2p loadclock2 loadclock1 vdd vdd sky130_fd_pr__pfet_01v8 w={wdelayp} l=0.15 ad={wdelayp*0.29} as={wdelayp*0.29} pd={2*wdelayp+0.58} ps={2*wdelayp+0.58} $ Wp/Wn 2.4, pfet_01v8 tt table: 150 uA/um against 452 for nfet
xload3n loadclock3 loadclock2 vss vss sky130_fd_pr__nfet_01v8 w={wdelayn} l=0.15 ad={wdelayn*0.29} as={wdelayn*0.29} pd={2*wdelayn+0.58} ps={2*wdelayn+0.58} $ delay stage, inv Wn 0.42 Wp/Wn 2 tt delay table: 68 ps at fan-out 4
xload3p loadclock3 loadclock2 vdd vdd sky130_fd_pr__pfet_01v8 w={wdelayp} l=0.15 ad={wdelayp*0.29} as={wdelayp*0.29} pd={2*wdelayp+0.58} ps={2*wdelayp+0.58} $ Wp/Wn 2.4, pfet_01v8 tt table: 150 uA/um against 452 for nfet
xload4n loadclock loadclock3 vss vss sky130_fd_pr__nfet_01v8 w={wlastn} l=0.15 ad={wlastn*0.29} as={wlastn*0.29} pd={2*wlastn+0.58} ps={2*wlastn+0.58} $ nine flop clocks, about 50 fF, inv Wn 2 Wp/Wn 2 tt delay table: 60 ps at fan-out 4
xload4p loadclock loadclock3 vdd vdd sky130_fd_pr__pfet_01v8 w={wlastp} l=0.15 ad={wlastp*0.29} as={wlastp*0.29} pd={2*wlastp+0.58} ps={2*wlastp+0.58} $ Wp/Wn 2.25, inv Wn 2 Wp/Wn 2 tt delay table: 70 ps rising at fan-out 4

* shift register, stage 1 holds the newest symbol
xlsb1 lsb shiftclock lsb1 vdd vss tspc
xlsb2 lsb1 shiftclock lsb2 vdd vss tspc
xlsb3 lsb2 shiftclock lsb3 vdd vss tspc
xlsb4 lsb3 shiftclock lsb4 vdd vss tspc
xmsb1 msb shiftclock msb1 vdd vss tspc
xmsb2 msb1 shiftclock msb2 vdd vss tspc
xmsb3 msb2 shiftclock msb3 vdd vss tspc
xmsb4 msb3 shiftclock msb4 vdd vss tspc
xerr1 err shiftclock err1 vdd vss tspc

* load register
xdata0 lsb4 loadclock data0 vdd vss tspc wqn={wqn} wqp={wqp}
xdata1 msb4 loadclock data1 vdd vss tspc wqn={wqn} wqp={wqp}
xdata2 lsb3 loadclock data2 vdd vss tspc wqn={wqn} wqp={wqp}
xdata3 msb3 loadclock data3 vdd vss tspc wqn={wqn} wqp={wqp}
xdata4 lsb2 loadclock data4 vdd vss tspc wqn={wqn} wqp={wqp}
xdata5 msb2 loadclock data5 vdd vss tspc wqn={wqn} wqp={wqp}
xdata6 lsb1 loadclock data6 vdd vss tspc wqn={wqn} wqp={wqp}
xdata7 msb1 loadclock data7 vdd vss tspc wqn={wqn} wqp={wqp}
xerr_out err1 loadclock err_out vdd vss tspc wqn={wqn} wqp={wqp}

cw_shiftclock shiftclock vss 6f $ estimated wire load
cw_loadclock loadclock vss 6f $ estimated wire load
.ends demux4
