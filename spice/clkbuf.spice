.subckt clkbuf ck ckb ck_e ck_o sa_e sa_o rst_e rst_o ld_e ld_o clk250 vdd vss
+ wpren=18 wprep=52 wdriven=60 wdrivep=118 wsan=8 wsap=20 wrstn=12 wrstp=30 wholdp=4
+ wloadn=1 wloadp=2.5 wcountn=1 wcountp=2.5

* even phase from the ck pin
xpren_e pre_e ck vss vss sky130_fd_pr__nfet_01v8 w={wpren} l=0.15 ad={wpren*0.29} as={wpren*0.29} pd={2*wpren+0.58} ps={2*wpren+0.58} $ fan-out 2.5 into the driver, about 95 fF on the pin, nfet_01v8 tt table: 1.35 fF/um at L 0.15
xprep_e pre_e ck vdd vdd sky130_fd_pr__pfet_01v8 w={wprep} l=0.15 ad={wprep*0.29} as={wprep*0.29} pd={2*wprep+0.58} ps={2*wprep+0.58} $ Wp/Wn 2.9 balances the two edges of ck, pfet_01v8 tt table: 150 uA/um against 452 for nfet
xdriven_e ck_e pre_e vss vss sky130_fd_pr__nfet_01v8 w={wdriven} l=0.15 ad={wdriven*0.29} as={wdriven*0.29} pd={2*wdriven+0.58} ps={2*wdriven+0.58} $ fan-out 1.5 into about 370 fF of integrator and tdac clock gates, divider and sa driver, inv Wn 4 Wp/Wn 2 tt delay table: 57 ps at fan-out 4; widened from 46 um to take back the later hs(t) centroid of the integrator's low-density tails
xdrivep_e ck_e pre_e vdd vdd sky130_fd_pr__pfet_01v8 w={wdrivep} l=0.15 ad={wdrivep*0.29} as={wdrivep*0.29} pd={2*wdrivep+0.58} ps={2*wdrivep+0.58} $ Wp/Wn 2 here and 2.9 ahead keep rise and fall insertion within 3 ps, inv Wn 4 Wp/Wn 2 tt delay table: 68 ps rising
xsan_e sa_e ck_e vss vss sky130_fd_pr__nfet_01v8 w={wsan} l=0.15 ad={wsan*0.29} as={wsan*0.29} pd={2*wsan+0.58} ps={2*wsan+0.58} $ four StrongARM clocks and the reset nand, about 80 fF, inv Wn 4 Wp/Wn 3 tt delay table: 64 ps at fan-out 4
xsap_e sa_e ck_e vdd vdd sky130_fd_pr__pfet_01v8 w={wsap} l=0.15 ad={wsap*0.29} as={wsap*0.29} pd={2*wsap+0.58} ps={2*wsap+0.58} $ sa_e rises about 40 ps after ck_e falls at tt, after the integrators' steering switches have opened, inv Wn 4 Wp/Wn 3 tt delay table: 68 ps at fan-out 4

* reset while sa_e and pre_e are both high
xrstn1_e rst_e sa_e rststack_e vss sky130_fd_pr__nfet_01v8 w={wrstn} l=0.15 ad={wrstn*0.29} as={wrstn*0.15} pd={2*wrstn+0.58} ps={wrstn+0.3} $ late input next to the output, about 100 ps from sa_e at tt into 180 fF, after the StrongARM has taken the held integral
xrstn2_e rststack_e pre_e vss vss sky130_fd_pr__nfet_01v8 w={wrstn} l=0.15 ad={wrstn*0.15} as={wrstn*0.29} pd={wrstn+0.3} ps={2*wrstn+0.58} $ 12 um, the reset's start waits on sa_e anyway, nfet_01v8 tt table: 452 uA/um
xrstp1_e rst_e sa_e vdd vdd sky130_fd_pr__pfet_01v8 w={wholdp} l=0.15 ad={wholdp*0.29} as={wholdp*0.29} pd={2*wholdp+0.58} ps={2*wholdp+0.58} $ only holds rst_e high from the pin edge until sa_e rises, pfet_01v8 tt table: 150 uA/um
xrstp2_e rst_e pre_e vdd vdd sky130_fd_pr__pfet_01v8 w={wrstp} l=0.15 ad={wrstp*0.29} as={wrstp*0.29} pd={2*wrstp+0.58} ps={2*wrstp+0.58} $ releases four reset pairs (about 180 fF) from pre_e, one local stage ahead of ck_e and two ahead of the steering switches; 30 um keeps pre_e light, pfet_01v8 tt table: 150 uA/um

* odd phase from the ckb pin
xpren_o pre_o ckb vss vss sky130_fd_pr__nfet_01v8 w={wpren} l=0.15 ad={wpren*0.29} as={wpren*0.29} pd={2*wpren+0.58} ps={2*wpren+0.58} $ fan-out 2.5 into the driver, about 95 fF on the pin, nfet_01v8 tt table: 1.35 fF/um at L 0.15
xprep_o pre_o ckb vdd vdd sky130_fd_pr__pfet_01v8 w={wprep} l=0.15 ad={wprep*0.29} as={wprep*0.29} pd={2*wprep+0.58} ps={2*wprep+0.58} $ Wp/Wn 2.9 balances the two edges of ck, pfet_01v8 tt table: 150 uA/um against 452 for nfet
xdriven_o ck_o pre_o vss vss sky130_fd_pr__nfet_01v8 w={wdriven} l=0.15 ad={wdriven*0.29} as={wdriven*0.29} pd={2*wdriven+0.58} ps={2*wdriven+0.58} $ fan-out 1.5 into about 370 fF of integrator and tdac clock gates, divider and sa driver, inv Wn 4 Wp/Wn 2 tt delay table: 57 ps at fan-out 4; widened from 46 um to take back the later hs(t) centroid of the integrator's low-density tails
xdrivep_o ck_o pre_o vdd vdd sky130_fd_pr__pfet_01v8 w={wdrivep} l=0.15 ad={wdrivep*0.29} as={wdrivep*0.29} pd={2*wdrivep+0.58} ps={2*wdrivep+0.58} $ Wp/Wn 2 here and 2.9 ahead keep rise and fall insertion within 3 ps, inv Wn 4 Wp/Wn 2 tt delay table: 68 ps rising
xsan_o sa_o ck_o vss vss sky130_fd_pr__nfet_01v8 w={wsan} l=0.15 ad={wsan*0.29} as={wsan*0.29} pd={2*wsan+0.58} ps={2*wsan+0.58} $ four StrongARM clocks and the reset nand, about 80 fF, inv Wn 4 Wp/Wn 3 tt delay table: 64 ps at fan-out 4
xsap_o sa_o ck_o vdd vdd sky130_fd_pr__pfet_01v8 w={wsap} l=0.15 ad={wsap*0.29} as={wsap*0.29} pd={2*wsap+0.58} ps={2*wsap+0.58} $ sa_o rises about 40 ps after ck_o falls at tt, after the integrators' steering switches have opened, inv Wn 4 Wp/Wn 3 tt delay table: 68 ps at fan-out 4

* reset while sa_o and pre_o are both high
xrstn1_o rst_o sa_o rststack_o vss sky130_fd_pr__nfet_01v8 w={wrstn} l=0.15 ad={wrstn*0.29} as={wrstn*0.15} pd={2*wrstn+0.58} ps={wrstn+0.3} $ late input next to the output, about 100 ps from sa_o at tt into 180 fF, after the StrongARM has taken the held integral
xrstn2_o rststack_o pre_o vss vss sky130_fd_pr__nfet_01v8 w={wrstn} l=0.15 ad={wrstn*0.15} as={wrstn*0.29} pd={wrstn+0.3} ps={2*wrstn+0.58} $ 12 um, the reset's start waits on sa_o anyway, nfet_01v8 tt table: 452 uA/um
xrstp1_o rst_o sa_o vdd vdd sky130_fd_pr__pfet_01v8 w={wholdp} l=0.15 ad={wholdp*0.29} as={wholdp*0.29} pd={2*wholdp+0.58} ps={2*wholdp+0.58} $ only holds rst_o high from the pin edge until sa_o rises, pfet_01v8 tt table: 150 uA/um
xrstp2_o rst_o pre_o vdd vdd sky130_fd_pr__pfet_01v8 w={wrstp} l=0.15 ad={wrstp*0.29} as={wrstp*0.29} pd={2*wrstp+0.58} ps={2*wrstp+0.58} $ releases four reset pairs (about 180 fF) from pre_o, one local stage ahead of ck_o and two ahead of the steering switches; 30 um keeps pre_o light, pfet_01v8 tt table: 150 uA/um

* divide by four, a two-stage johnson counter on ck_e
xcount1 count_b ck_e count1 vdd vss tspc
xcount2 count1 ck_e clk250 vdd vss tspc wqn={wloadn} wqp={wloadp} $ clk250 drives the logic and count_b, about 25 fF, inv Wn 1 Wp/Wn 2 tt delay table: 63 ps at fan-out 4
xcountbn count_b clk250 vss vss sky130_fd_pr__nfet_01v8 w={wcountn} l=0.15 ad={wcountn*0.29} as={wcountn*0.29} pd={2*wcountn+0.58} ps={2*wcountn+0.58} $ inv Wn 1 Wp/Wn 2, tt delay table: 63 ps at fan-out 4
xcountbp count_b clk250 vdd vdd sky130_fd_pr__pfet_01v8 w={wcountp} l=0.15 ad={wcountp*0.29} as={wcountp*0.29} pd={2*wcountp+0.58} ps={2*wcountp+0.58} $ Wp/Wn 2.5, pfet_01v8 tt table: 150 uA/um

* load clocks
xload_e count1 ck_o ld_e vdd vss tspc wqn={wloadn} wqp={wloadp} $ demux4 buffers ld, so only about 12 fF hangs here, inv Wn 1 Wp/Wn 2 tt delay table: 63 ps at fan-out 4
xload_o ld_e ck_e ld_o vdd vss tspc wqn={wloadn} wqp={wloadp} $ demux4 buffers ld, so only about 12 fF hangs here, inv Wn 1 Wp/Wn 2 tt delay table: 63 ps at fan-out 4

* the counter's two clock inputs copied onto ck_o
xdummyn vss ck_o vss vss sky130_fd_pr__nfet_01v8 w=4.84 l=0.15 ad=1.40 as=1.40 pd=10.3 ps=10.3 $ the counter's nfet clock gates, 2.42 um each
xdummyp vdd ck_o vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the counter's pfet clock gates, 2 um each

cw_ck_e ck_e vss 30f $ estimated wire load
cw_ck_o ck_o vss 30f $ estimated wire load
cw_sa_e sa_e vss 15f $ estimated wire load
cw_sa_o sa_o vss 15f $ estimated wire load
cw_rst_e rst_e vss 15f $ estimated wire load
cw_rst_o rst_o vss 15f $ estimated wire load
cw_ld_e ld_e vss 10f $ estimated wire load
cw_ld_o ld_o vss 10f $ estimated wire load
cw_clk250 clk250 vss 10f $ estimated wire load
.ends clkbuf
