.subckt quad_channel inp inn ck sa rst ibias iunit iunit_idle
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 bin0 bin1 bin2 bin3 bin4
+ q vdd vss

* driven channel
* The tdac comes ahead of the quad, so that under mismatch it draws the same devices as the
* dac bench's static deck, which holds this tdac and an integrator of its own.
xdac seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 bin0 bin1 bin2 bin3 bin4 idacp idacn iunit ck vdd vss tdac
xquad inp inn ck sa rst ibias idacp_hi idacn_hi idacp idacn idacp_lo idacn_lo idacp_err idacn_err
+ t_hi q t_lo t_err vdd vss quad
cw_q q vss 5f $ estimated wire load, as t_mid in rx_afe

* idle channels
* Each idle channel holds a code near the lane's trained one (hi +124, lo -125, err +186 on the
* outer level) from mirror units on the shared reference iunit_idle, so each idac node carries
* its side's share of the 511 units through switches of the tdac's widths, with the tdac's
* junctions and clock load. Three more tdacs would add 429 kit devices to the cell's 423, for
* codes that never change. The idle units of every quad_channel in a deck hang on one reference, where
* rx_afe gives each tdac its own.

* hi channel at code +124
xunitp_hi drainp_hi iunit_idle vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=380 mult=380 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the 380 units that code +124 steers to idacp_hi, the tdac's unit device
xunitn_hi drainn_hi iunit_idle vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=131 mult=131 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the other 131 of the 511 units
xsegp_hi idacp_hi vdd drainp_hi vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=11 mult=11 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the 11 segment switches held on to idacp_hi, the tdac's segment switch
xbinp_hi idacp_hi vdd drainp_hi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=3 mult=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bin2, bin3, bin4, the tdac's binary switch
xsegn_hi idacn_hi vdd drainn_hi vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the other 4 segment switches, held on to idacn_hi
xbinn_hi idacn_hi vdd drainn_hi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the other 2 binary switches
xsegpoff_hi idacp_hi vss drainn_hi vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the idacp switches of the lines steered to idacn_hi, off
xbinpoff_hi idacp_hi vss drainn_hi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsegpoff_hi
xsegnoff_hi idacn_hi vss drainp_hi vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=11 mult=11 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the idacn switches of the lines steered to idacp_hi, off
xbinnoff_hi idacn_hi vss drainp_hi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=3 mult=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsegnoff_hi
xckbn_hi ckb_hi ck vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ the tdac's local clock inverter, its load on ck
xckbp_hi ckb_hi ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xckbn_hi
xpassp_hi vdd ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=20 mult=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gates of the tdac's 20 line latches on ck
xpassn_hi vss ckb_hi vss vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 m=20 mult=20 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ their gates on the local inverted clock
cw_idacp_hi idacp_hi vss 5f $ estimated wire load, as in the tdac
cw_idacn_hi idacn_hi vss 5f $ estimated wire load, as in the tdac
xloadn_hi load_hi t_hi vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ the decoder's input inverter on its t line
xloadp_hi load_hi t_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as xloadn_hi
xxorn_hi xor_hi t_hi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the decoder's xor gates on the same line
xxorp_hi xor_hi t_hi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xxorn_hi
cw_t_hi t_hi vss 5f $ estimated wire load, as in rx_afe

* lo channel at code -125
xunitp_lo drainp_lo iunit_idle vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=131 mult=131 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the 131 units that code -125 steers to idacp_lo, the tdac's unit device
xunitn_lo drainn_lo iunit_idle vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=380 mult=380 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the other 380 of the 511 units
xsegp_lo idacp_lo vdd drainp_lo vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the 4 segment switches held on to idacp_lo, the tdac's segment switch
xbinp_lo idacp_lo vdd drainp_lo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bin0, bin1, the tdac's binary switch
xsegn_lo idacn_lo vdd drainn_lo vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=11 mult=11 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the other 11 segment switches, held on to idacn_lo
xbinn_lo idacn_lo vdd drainn_lo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=3 mult=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the other 3 binary switches
xsegpoff_lo idacp_lo vss drainn_lo vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=11 mult=11 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the idacp switches of the lines steered to idacn_lo, off
xbinpoff_lo idacp_lo vss drainn_lo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=3 mult=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsegpoff_lo
xsegnoff_lo idacn_lo vss drainp_lo vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the idacn switches of the lines steered to idacp_lo, off
xbinnoff_lo idacn_lo vss drainp_lo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsegnoff_lo
xckbn_lo ckb_lo ck vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ the tdac's local clock inverter, its load on ck
xckbp_lo ckb_lo ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xckbn_lo
xpassp_lo vdd ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=20 mult=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gates of the tdac's 20 line latches on ck
xpassn_lo vss ckb_lo vss vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 m=20 mult=20 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ their gates on the local inverted clock
cw_idacp_lo idacp_lo vss 5f $ estimated wire load, as in the tdac
cw_idacn_lo idacn_lo vss 5f $ estimated wire load, as in the tdac
xloadn_lo load_lo t_lo vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ the decoder's input inverter on its t line
xloadp_lo load_lo t_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as xloadn_lo
xxorn_lo xor_lo t_lo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the decoder's xor gates on the same line
xxorp_lo xor_lo t_lo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xxorn_lo
cw_t_lo t_lo vss 5f $ estimated wire load, as in rx_afe

* err channel at code +186
xunitp_err drainp_err iunit_idle vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=442 mult=442 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the 442 units that code +186 steers to idacp_err, the tdac's unit device
xunitn_err drainn_err iunit_idle vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=69 mult=69 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the other 69 of the 511 units
xsegp_err idacp_err vdd drainp_err vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=13 mult=13 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the 13 segment switches held on to idacp_err, the tdac's segment switch
xbinp_err idacp_err vdd drainp_err vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=3 mult=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bin1, bin3, bin4, the tdac's binary switch
xsegn_err idacn_err vdd drainn_err vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2 mult=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the other 2 segment switches, held on to idacn_err
xbinn_err idacn_err vdd drainn_err vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the other 2 binary switches
xsegpoff_err idacp_err vss drainn_err vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2 mult=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the idacp switches of the lines steered to idacn_err, off
xbinpoff_err idacp_err vss drainn_err vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsegpoff_err
xsegnoff_err idacn_err vss drainp_err vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=13 mult=13 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the idacn switches of the lines steered to idacp_err, off
xbinnoff_err idacn_err vss drainp_err vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=3 mult=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsegnoff_err
xckbn_err ckb_err ck vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ the tdac's local clock inverter, its load on ck
xckbp_err ckb_err ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xckbn_err
xpassp_err vdd ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=20 mult=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gates of the tdac's 20 line latches on ck
xpassn_err vss ckb_err vss vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 m=20 mult=20 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ their gates on the local inverted clock
cw_idacp_err idacp_err vss 5f $ estimated wire load, as in the tdac
cw_idacn_err idacn_err vss 5f $ estimated wire load, as in the tdac
xloadn_err load_err t_err vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the input nfet of demux4's first TSPC on t_roam
xloadp_err load_err t_err vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its input pfet
cw_t_err t_err vss 5f $ estimated wire load, as in rx_afe
.ends quad_channel
