.subckt rx_afe padp padn ck ckb iref short_en ctle0 ctle1 ctle2 ctle3
+ hi_e0 hi_e1 hi_e2 hi_e3 hi_e4 hi_e5 hi_e6 hi_e7 hi_e8
+ mid_e0 mid_e1 mid_e2 mid_e3 mid_e4 mid_e5 mid_e6 mid_e7 mid_e8
+ lo_e0 lo_e1 lo_e2 lo_e3 lo_e4 lo_e5 lo_e6 lo_e7 lo_e8
+ roam_e0 roam_e1 roam_e2 roam_e3 roam_e4 roam_e5 roam_e6 roam_e7 roam_e8
+ hi_o0 hi_o1 hi_o2 hi_o3 hi_o4 hi_o5 hi_o6 hi_o7 hi_o8
+ mid_o0 mid_o1 mid_o2 mid_o3 mid_o4 mid_o5 mid_o6 mid_o7 mid_o8
+ lo_o0 lo_o1 lo_o2 lo_o3 lo_o4 lo_o5 lo_o6 lo_o7 lo_o8
+ roam_o0 roam_o1 roam_o2 roam_o3 roam_o4 roam_o5 roam_o6 roam_o7 roam_o8
+ data_e0 data_e1 data_e2 data_e3 data_e4 data_e5 data_e6 data_e7
+ data_o0 data_o1 data_o2 data_o3 data_o4 data_o5 data_o6 data_o7
+ err_e err_o clk250 vdd vss
+ wshortn=2 wshortp=20 winvertn=0.42 winvertp=0.84

* front end
xterm padp padn vtt vdd vss rx_term
xctle padp padn ctlep ctlen ctle0 ctle1 ctle2 ctle3 short_en vtt ctle_bias vdd vss ctle
xbias iref ctle_bias integ_bias vdd vss bias
xdacbias integ_bias iunit0 iunit1 iunit2 iunit3 iunit4 iunit5 iunit6 iunit7 vdd vss dacbias

* short switch across the slicer inputs
xshortn ctlep short_en ctlen vss sky130_fd_pr__nfet_01v8 w={wshortn} l=0.15 ad={wshortn*0.29} as={wshortn*0.29} pd={2*wshortn+0.58} ps={2*wshortn+0.58} $ completes the gate only: 0.68 V of drive at 0.62 VDD gives 1.6 uA/um at 0.3 V, nfet_01v8 tt table L 0.15
xshortp ctlep short_enb ctlen vdd sky130_fd_pr__pfet_01v8 w={wshortp} l=0.15 ad={wshortp*0.29} as={wshortp*0.29} pd={2*wshortp+0.58} ps={2*wshortp+0.58} $ carries the short: 20.4 uA/um at |Vgs| 1.12 V and |Vds| 0.3 V, pfet_01v8 tt table L 0.15 gm/ID 4.6, so about 0.7 kohm
xshortinvn short_enb short_en vss vss sky130_fd_pr__nfet_01v8 w={winvertn} l=0.15 ad={winvertn*0.29} as={winvertn*0.29} pd={2*winvertn+0.58} ps={2*winvertn+0.58} $ static control, minimum: 68 ps fan-out-4, delay tt table Wn 0.42 ratio 2
xshortinvp short_enb short_en vdd vdd sky130_fd_pr__pfet_01v8 w={winvertp} l=0.15 ad={winvertp*0.29} as={winvertp*0.29} pd={2*winvertp+0.58} ps={2*winvertp+0.58} $ ratio 2 of the same table point

* clocks
xclock ck ckb ck_e ck_o sa_e sa_o rst_e rst_o ld_e ld_o clk250 vdd vss clkbuf

* even phase
xquad_e ctlep ctlen ck_e sa_e rst_e integ_bias iunit0 iunit1 iunit2 iunit3
+ hi_e0 hi_e1 hi_e2 hi_e3 hi_e4 hi_e5 hi_e6 hi_e7 hi_e8
+ mid_e0 mid_e1 mid_e2 mid_e3 mid_e4 mid_e5 mid_e6 mid_e7 mid_e8
+ lo_e0 lo_e1 lo_e2 lo_e3 lo_e4 lo_e5 lo_e6 lo_e7 lo_e8
+ roam_e0 roam_e1 roam_e2 roam_e3 roam_e4 roam_e5 roam_e6 roam_e7 roam_e8
+ t_hi_e t_mid_e t_lo_e t_roam_e vdd vss quad
xdecoder_e t_hi_e t_mid_e t_lo_e msb_e lsb_e vdd vss decoder
xdemux_e msb_e lsb_e t_roam_e ck_e ld_e data_e0 data_e1 data_e2 data_e3 data_e4 data_e5 data_e6 data_e7 err_e vdd vss demux4

* odd phase
xquad_o ctlep ctlen ck_o sa_o rst_o integ_bias iunit4 iunit5 iunit6 iunit7
+ hi_o0 hi_o1 hi_o2 hi_o3 hi_o4 hi_o5 hi_o6 hi_o7 hi_o8
+ mid_o0 mid_o1 mid_o2 mid_o3 mid_o4 mid_o5 mid_o6 mid_o7 mid_o8
+ lo_o0 lo_o1 lo_o2 lo_o3 lo_o4 lo_o5 lo_o6 lo_o7 lo_o8
+ roam_o0 roam_o1 roam_o2 roam_o3 roam_o4 roam_o5 roam_o6 roam_o7 roam_o8
+ t_hi_o t_mid_o t_lo_o t_roam_o vdd vss quad
xdecoder_o t_hi_o t_mid_o t_lo_o msb_o lsb_o vdd vss decoder
xdemux_o msb_o lsb_o t_roam_o ck_o ld_o data_o0 data_o1 data_o2 data_o3 data_o4 data_o5 data_o6 data_o7 err_o vdd vss demux4

* wire loads
cw_ctlep ctlep vss 30f $ estimated wire load
cw_ctlen ctlen vss 30f $ estimated wire load
cw_t_hi_e t_hi_e vss 5f $ estimated wire load
cw_t_mid_e t_mid_e vss 5f $ estimated wire load
cw_t_lo_e t_lo_e vss 5f $ estimated wire load
cw_t_roam_e t_roam_e vss 5f $ estimated wire load
cw_t_hi_o t_hi_o vss 5f $ estimated wire load
cw_t_mid_o t_mid_o vss 5f $ estimated wire load
cw_t_lo_o t_lo_o vss 5f $ estimated wire load
cw_t_roam_o t_roam_o vss 5f $ estimated wire load
cw_integ_bias integ_bias vss 20f $ estimated wire load
.ends rx_afe
