.subckt rx_afe padp padn ck ckb iref short_en ctle0 ctle1 ctle2 ctle3
+ hi_e_seg0 hi_e_seg1 hi_e_seg2 hi_e_seg3 hi_e_seg4 hi_e_seg5 hi_e_seg6 hi_e_seg7 hi_e_seg8 hi_e_seg9 hi_e_seg10 hi_e_seg11 hi_e_seg12 hi_e_seg13 hi_e_seg14
+ hi_e_bin0 hi_e_bin1 hi_e_bin2 hi_e_bin3 hi_e_bin4
+ mid_e_seg0 mid_e_seg1 mid_e_seg2 mid_e_seg3 mid_e_seg4 mid_e_seg5 mid_e_seg6 mid_e_seg7 mid_e_seg8 mid_e_seg9 mid_e_seg10 mid_e_seg11 mid_e_seg12 mid_e_seg13 mid_e_seg14
+ mid_e_bin0 mid_e_bin1 mid_e_bin2 mid_e_bin3 mid_e_bin4
+ lo_e_seg0 lo_e_seg1 lo_e_seg2 lo_e_seg3 lo_e_seg4 lo_e_seg5 lo_e_seg6 lo_e_seg7 lo_e_seg8 lo_e_seg9 lo_e_seg10 lo_e_seg11 lo_e_seg12 lo_e_seg13 lo_e_seg14
+ lo_e_bin0 lo_e_bin1 lo_e_bin2 lo_e_bin3 lo_e_bin4
+ roam_e_seg0 roam_e_seg1 roam_e_seg2 roam_e_seg3 roam_e_seg4 roam_e_seg5 roam_e_seg6 roam_e_seg7 roam_e_seg8 roam_e_seg9 roam_e_seg10 roam_e_seg11 roam_e_seg12 roam_e_seg13 roam_e_seg14
+ roam_e_bin0 roam_e_bin1 roam_e_bin2 roam_e_bin3 roam_e_bin4
+ hi_o_seg0 hi_o_seg1 hi_o_seg2 hi_o_seg3 hi_o_seg4 hi_o_seg5 hi_o_seg6 hi_o_seg7 hi_o_seg8 hi_o_seg9 hi_o_seg10 hi_o_seg11 hi_o_seg12 hi_o_seg13 hi_o_seg14
+ hi_o_bin0 hi_o_bin1 hi_o_bin2 hi_o_bin3 hi_o_bin4
+ mid_o_seg0 mid_o_seg1 mid_o_seg2 mid_o_seg3 mid_o_seg4 mid_o_seg5 mid_o_seg6 mid_o_seg7 mid_o_seg8 mid_o_seg9 mid_o_seg10 mid_o_seg11 mid_o_seg12 mid_o_seg13 mid_o_seg14
+ mid_o_bin0 mid_o_bin1 mid_o_bin2 mid_o_bin3 mid_o_bin4
+ lo_o_seg0 lo_o_seg1 lo_o_seg2 lo_o_seg3 lo_o_seg4 lo_o_seg5 lo_o_seg6 lo_o_seg7 lo_o_seg8 lo_o_seg9 lo_o_seg10 lo_o_seg11 lo_o_seg12 lo_o_seg13 lo_o_seg14
+ lo_o_bin0 lo_o_bin1 lo_o_bin2 lo_o_bin3 lo_o_bin4
+ roam_o_seg0 roam_o_seg1 roam_o_seg2 roam_o_seg3 roam_o_seg4 roam_o_seg5 roam_o_seg6 roam_o_seg7 roam_o_seg8 roam_o_seg9 roam_o_seg10 roam_o_seg11 roam_o_seg12 roam_o_seg13 roam_o_seg14
+ roam_o_bin0 roam_o_bin1 roam_o_bin2 roam_o_bin3 roam_o_bin4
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
xquad_e ctlep ctlen ck_e sa_e rst_e integ_bias
+ idacp_hi_e idacn_hi_e idacp_mid_e idacn_mid_e idacp_lo_e idacn_lo_e idacp_roam_e idacn_roam_e
+ t_hi_e t_mid_e t_lo_e t_roam_e vdd vss quad
xtdac_hi_e hi_e_seg0 hi_e_seg1 hi_e_seg2 hi_e_seg3 hi_e_seg4 hi_e_seg5 hi_e_seg6 hi_e_seg7 hi_e_seg8 hi_e_seg9 hi_e_seg10 hi_e_seg11 hi_e_seg12 hi_e_seg13 hi_e_seg14
+ hi_e_bin0 hi_e_bin1 hi_e_bin2 hi_e_bin3 hi_e_bin4 idacp_hi_e idacn_hi_e iunit0 ck_e vdd vss tdac
xtdac_mid_e mid_e_seg0 mid_e_seg1 mid_e_seg2 mid_e_seg3 mid_e_seg4 mid_e_seg5 mid_e_seg6 mid_e_seg7 mid_e_seg8 mid_e_seg9 mid_e_seg10 mid_e_seg11 mid_e_seg12 mid_e_seg13 mid_e_seg14
+ mid_e_bin0 mid_e_bin1 mid_e_bin2 mid_e_bin3 mid_e_bin4 idacp_mid_e idacn_mid_e iunit1 ck_e vdd vss tdac
xtdac_lo_e lo_e_seg0 lo_e_seg1 lo_e_seg2 lo_e_seg3 lo_e_seg4 lo_e_seg5 lo_e_seg6 lo_e_seg7 lo_e_seg8 lo_e_seg9 lo_e_seg10 lo_e_seg11 lo_e_seg12 lo_e_seg13 lo_e_seg14
+ lo_e_bin0 lo_e_bin1 lo_e_bin2 lo_e_bin3 lo_e_bin4 idacp_lo_e idacn_lo_e iunit2 ck_e vdd vss tdac
xtdac_roam_e roam_e_seg0 roam_e_seg1 roam_e_seg2 roam_e_seg3 roam_e_seg4 roam_e_seg5 roam_e_seg6 roam_e_seg7 roam_e_seg8 roam_e_seg9 roam_e_seg10 roam_e_seg11 roam_e_seg12 roam_e_seg13 roam_e_seg14
+ roam_e_bin0 roam_e_bin1 roam_e_bin2 roam_e_bin3 roam_e_bin4 idacp_roam_e idacn_roam_e iunit3 ck_e vdd vss tdac
xdecoder_e t_hi_e t_mid_e t_lo_e msb_e lsb_e vdd vss decoder
xdemux_e msb_e lsb_e t_roam_e ck_e ld_e data_e0 data_e1 data_e2 data_e3 data_e4 data_e5 data_e6 data_e7 err_e vdd vss demux4

* odd phase
xquad_o ctlep ctlen ck_o sa_o rst_o integ_bias
+ idacp_hi_o idacn_hi_o idacp_mid_o idacn_mid_o idacp_lo_o idacn_lo_o idacp_roam_o idacn_roam_o
+ t_hi_o t_mid_o t_lo_o t_roam_o vdd vss quad
xtdac_hi_o hi_o_seg0 hi_o_seg1 hi_o_seg2 hi_o_seg3 hi_o_seg4 hi_o_seg5 hi_o_seg6 hi_o_seg7 hi_o_seg8 hi_o_seg9 hi_o_seg10 hi_o_seg11 hi_o_seg12 hi_o_seg13 hi_o_seg14
+ hi_o_bin0 hi_o_bin1 hi_o_bin2 hi_o_bin3 hi_o_bin4 idacp_hi_o idacn_hi_o iunit4 ck_o vdd vss tdac
xtdac_mid_o mid_o_seg0 mid_o_seg1 mid_o_seg2 mid_o_seg3 mid_o_seg4 mid_o_seg5 mid_o_seg6 mid_o_seg7 mid_o_seg8 mid_o_seg9 mid_o_seg10 mid_o_seg11 mid_o_seg12 mid_o_seg13 mid_o_seg14
+ mid_o_bin0 mid_o_bin1 mid_o_bin2 mid_o_bin3 mid_o_bin4 idacp_mid_o idacn_mid_o iunit5 ck_o vdd vss tdac
xtdac_lo_o lo_o_seg0 lo_o_seg1 lo_o_seg2 lo_o_seg3 lo_o_seg4 lo_o_seg5 lo_o_seg6 lo_o_seg7 lo_o_seg8 lo_o_seg9 lo_o_seg10 lo_o_seg11 lo_o_seg12 lo_o_seg13 lo_o_seg14
+ lo_o_bin0 lo_o_bin1 lo_o_bin2 lo_o_bin3 lo_o_bin4 idacp_lo_o idacn_lo_o iunit6 ck_o vdd vss tdac
xtdac_roam_o roam_o_seg0 roam_o_seg1 roam_o_seg2 roam_o_seg3 roam_o_seg4 roam_o_seg5 roam_o_seg6 roam_o_seg7 roam_o_seg8 roam_o_seg9 roam_o_seg10 roam_o_seg11 roam_o_seg12 roam_o_seg13 roam_o_seg14
+ roam_o_bin0 roam_o_bin1 roam_o_bin2 roam_o_bin3 roam_o_bin4 idacp_roam_o idacn_roam_o iunit7 ck_o vdd vss tdac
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
