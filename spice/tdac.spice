.subckt tdac seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 bin0 bin1 bin2 bin3 bin4 idacp idacn iunit ck vdd vss

* local inverted clock
xckbn ckb ck vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ closes the 20 pass nfets; with pass nfets of 0.84 um, a pull-down of 0.84 um let a line changing 30 ps into the window pull its held node 0.34 V at ff and 105 C, and one of 1.68 um left 0.13 mV between settled windows on the dac bench at ss
xckbp ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ opens the pass gates, fan-out about 5; at 2.52 um the first window after 31 to 32 at ss moved 0.12 LSB further off

* unit gate line
* The reference takes 15 uA into 44 units, so the 11 pF of unit gates sees about 0.2 mS, a time
* constant of 52 ns at tt against about 250 ns for a 7-unit diode at 3 uA. A cascode between the
* units and the switches would also isolate the unit drains, but at the top code at ss the
* units keep only 0.14 V above vdsat, too little to stack one.
xref iunit iunit vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=44 mult=44 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the unit device, so the ratio holds at every corner; 44 units put the LSB at about 2.15 mV now that the dac and the pair share one window, where 37 gave 2.54 mV at tt

* line latches, transparent while ck is low
* Each line passes a transmission gate onto its held node, which drives the idacp switch, and one
* inverter gives the idacn switch, so all 20 lines see the same path. The held node has no keeper.
* On the schematic it droops 28 mV over a hold window at ss and at ff 105 C, and a line toggling
* during the hold couples at most 90 mV onto it, both far from the inverter's trip point. The line
* reaches both switch gates 125 ps after its edge at ss, well inside the reset half.
* When ck rises, the pass pfet's channel charge lifts a high held node, and the idacp switch
* carries that kick into the window. With equal pass devices the clocked midscale carry read
* 0.68 mV more than an LSB at ff on the dac bench, and one mismatch sample crossed 4 mV. The
* pass nfet is therefore wider than the pfet, so that its overlap with the falling ckb takes the
* charge back. More capacitance on the held node also cut the kick, but it delayed the line enough to put
* the first window after 31 to 32 at ss 1.8 LSB off. A second inverter on the idacp switch removed
* the kick but broke the first window after -1 to 0 at ss.

* bin0, 1 unit
xpassn_bin0 held_bin0 ckb bin0 vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ wider than xpassp_bin0 to cancel its kick on a high held node; at 0.56 um the carry of mismatch sample 8 at ff read 4.21 mV, at 0.62 um the clock window deck stopped at its first steps at tt, and at 0.72 um the first window after -1 to 0 at tt was 1.03 LSB off
xpassp_bin0 held_bin0 ck bin0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: the line has the whole reset half to pass
xinvn_bin0 inverse_bin0 held_bin0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, delay tt table Wn 0.42 ratio 2: 68 and 73 ps
xinvp_bin0 inverse_bin0 held_bin0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xinvn_bin0
xsteerp_bin0 idacp held_bin0 drain_bin0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch for 1 to 16 units: 188 uA/um at Vgs 1.35 V and Vds 0.3 V, nfet_01v8 tt table
xsteern_bin0 idacn inverse_bin0 drain_bin0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsteerp_bin0
xunit_bin0 drain_bin0 iunit vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.40 uA at Vgs 0.67 V from the kit model, L 4 being beyond the tables; 4 um2 for matching, vdsat 0.12 V

* bin1, 2 units
xpassn_bin1 held_bin1 ckb bin1 vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ as xpassn_bin0
xpassp_bin1 held_bin1 ck bin1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xpassp_bin0
xinvn_bin1 inverse_bin1 held_bin1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xinvn_bin0
xinvp_bin1 inverse_bin1 held_bin1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xinvn_bin0
xsteerp_bin1 idacp held_bin1 drain_bin1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsteerp_bin0
xsteern_bin1 idacn inverse_bin1 drain_bin1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsteerp_bin1
xunit_bin1 drain_bin1 iunit vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xunit_bin0

* bin2, 4 units
xpassn_bin2 held_bin2 ckb bin2 vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ as xpassn_bin0
xpassp_bin2 held_bin2 ck bin2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xpassp_bin0
xinvn_bin2 inverse_bin2 held_bin2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xinvn_bin0
xinvp_bin2 inverse_bin2 held_bin2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xinvn_bin0
xsteerp_bin2 idacp held_bin2 drain_bin2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsteerp_bin0
xsteern_bin2 idacn inverse_bin2 drain_bin2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsteerp_bin2
xunit_bin2 drain_bin2 iunit vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xunit_bin0

* bin3, 8 units
xpassn_bin3 held_bin3 ckb bin3 vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ as xpassn_bin0
xpassp_bin3 held_bin3 ck bin3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xpassp_bin0
xinvn_bin3 inverse_bin3 held_bin3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xinvn_bin0
xinvp_bin3 inverse_bin3 held_bin3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xinvn_bin0
xsteerp_bin3 idacp held_bin3 drain_bin3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsteerp_bin0
xsteern_bin3 idacn inverse_bin3 drain_bin3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsteerp_bin3
xunit_bin3 drain_bin3 iunit vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xunit_bin0

* bin4, 16 units
xpassn_bin4 held_bin4 ckb bin4 vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ as xpassn_bin0
xpassp_bin4 held_bin4 ck bin4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xpassp_bin0
xinvn_bin4 inverse_bin4 held_bin4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xinvn_bin0
xinvp_bin4 inverse_bin4 held_bin4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xinvn_bin0
xsteerp_bin4 idacp held_bin4 drain_bin4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsteerp_bin0
xsteern_bin4 idacn inverse_bin4 drain_bin4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsteerp_bin4
xunit_bin4 drain_bin4 iunit vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xunit_bin0

* seg0, 32 units
xpassn_seg0 held_seg0 ckb seg0 vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ as xpassn_bin0
xpassp_seg0 held_seg0 ck seg0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xpassp_bin0
xinvn_seg0 inverse_seg0 held_seg0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xinvn_bin0
xinvp_seg0 inverse_seg0 held_seg0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xinvn_bin0
xsteerp_seg0 idacp held_seg0 drain_seg0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 times xsteerp_bin0 for 32 units
xsteern_seg0 idacn inverse_seg0 drain_seg0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xsteerp_seg0
xunit_seg0 drain_seg0 iunit vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xunit_bin0

* seg1, 32 units
xpassn_seg1 held_seg1 ckb seg1 vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ as xpassn_bin0
xpassp_seg1 held_seg1 ck seg1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xpassp_bin0
xinvn_seg1 inverse_seg1 held_seg1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xinvn_bin0
xinvp_seg1 inverse_seg1 held_seg1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xinvn_bin0
xsteerp_seg1 idacp held_seg1 drain_seg1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xsteerp_seg0
xsteern_seg1 idacn inverse_seg1 drain_seg1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xsteerp_seg1
xunit_seg1 drain_seg1 iunit vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xunit_bin0

* seg2, 32 units
xpassn_seg2 held_seg2 ckb seg2 vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ as xpassn_bin0
xpassp_seg2 held_seg2 ck seg2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xpassp_bin0
xinvn_seg2 inverse_seg2 held_seg2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xinvn_bin0
xinvp_seg2 inverse_seg2 held_seg2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xinvn_bin0
xsteerp_seg2 idacp held_seg2 drain_seg2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xsteerp_seg0
xsteern_seg2 idacn inverse_seg2 drain_seg2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xsteerp_seg2
xunit_seg2 drain_seg2 iunit vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xunit_bin0

* seg3, 32 units
xpassn_seg3 held_seg3 ckb seg3 vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ as xpassn_bin0
xpassp_seg3 held_seg3 ck seg3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xpassp_bin0
xinvn_seg3 inverse_seg3 held_seg3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xinvn_bin0
xinvp_seg3 inverse_seg3 held_seg3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xinvn_bin0
xsteerp_seg3 idacp held_seg3 drain_seg3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xsteerp_seg0
xsteern_seg3 idacn inverse_seg3 drain_seg3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xsteerp_seg3
xunit_seg3 drain_seg3 iunit vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xunit_bin0

* seg4, 32 units
xpassn_seg4 held_seg4 ckb seg4 vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ as xpassn_bin0
xpassp_seg4 held_seg4 ck seg4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xpassp_bin0
xinvn_seg4 inverse_seg4 held_seg4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xinvn_bin0
xinvp_seg4 inverse_seg4 held_seg4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xinvn_bin0
xsteerp_seg4 idacp held_seg4 drain_seg4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xsteerp_seg0
xsteern_seg4 idacn inverse_seg4 drain_seg4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xsteerp_seg4
xunit_seg4 drain_seg4 iunit vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xunit_bin0

* seg5, 32 units
xpassn_seg5 held_seg5 ckb seg5 vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ as xpassn_bin0
xpassp_seg5 held_seg5 ck seg5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xpassp_bin0
xinvn_seg5 inverse_seg5 held_seg5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xinvn_bin0
xinvp_seg5 inverse_seg5 held_seg5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xinvn_bin0
xsteerp_seg5 idacp held_seg5 drain_seg5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xsteerp_seg0
xsteern_seg5 idacn inverse_seg5 drain_seg5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xsteerp_seg5
xunit_seg5 drain_seg5 iunit vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xunit_bin0

* seg6, 32 units
xpassn_seg6 held_seg6 ckb seg6 vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ as xpassn_bin0
xpassp_seg6 held_seg6 ck seg6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xpassp_bin0
xinvn_seg6 inverse_seg6 held_seg6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xinvn_bin0
xinvp_seg6 inverse_seg6 held_seg6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xinvn_bin0
xsteerp_seg6 idacp held_seg6 drain_seg6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xsteerp_seg0
xsteern_seg6 idacn inverse_seg6 drain_seg6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xsteerp_seg6
xunit_seg6 drain_seg6 iunit vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xunit_bin0

* seg7, 32 units
xpassn_seg7 held_seg7 ckb seg7 vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ as xpassn_bin0
xpassp_seg7 held_seg7 ck seg7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xpassp_bin0
xinvn_seg7 inverse_seg7 held_seg7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xinvn_bin0
xinvp_seg7 inverse_seg7 held_seg7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xinvn_bin0
xsteerp_seg7 idacp held_seg7 drain_seg7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xsteerp_seg0
xsteern_seg7 idacn inverse_seg7 drain_seg7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xsteerp_seg7
xunit_seg7 drain_seg7 iunit vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xunit_bin0

* seg8, 32 units
xpassn_seg8 held_seg8 ckb seg8 vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ as xpassn_bin0
xpassp_seg8 held_seg8 ck seg8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xpassp_bin0
xinvn_seg8 inverse_seg8 held_seg8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xinvn_bin0
xinvp_seg8 inverse_seg8 held_seg8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xinvn_bin0
xsteerp_seg8 idacp held_seg8 drain_seg8 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xsteerp_seg0
xsteern_seg8 idacn inverse_seg8 drain_seg8 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xsteerp_seg8
xunit_seg8 drain_seg8 iunit vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xunit_bin0

* seg9, 32 units
xpassn_seg9 held_seg9 ckb seg9 vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ as xpassn_bin0
xpassp_seg9 held_seg9 ck seg9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xpassp_bin0
xinvn_seg9 inverse_seg9 held_seg9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xinvn_bin0
xinvp_seg9 inverse_seg9 held_seg9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xinvn_bin0
xsteerp_seg9 idacp held_seg9 drain_seg9 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xsteerp_seg0
xsteern_seg9 idacn inverse_seg9 drain_seg9 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xsteerp_seg9
xunit_seg9 drain_seg9 iunit vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xunit_bin0

* seg10, 32 units
xpassn_seg10 held_seg10 ckb seg10 vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ as xpassn_bin0
xpassp_seg10 held_seg10 ck seg10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xpassp_bin0
xinvn_seg10 inverse_seg10 held_seg10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xinvn_bin0
xinvp_seg10 inverse_seg10 held_seg10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xinvn_bin0
xsteerp_seg10 idacp held_seg10 drain_seg10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xsteerp_seg0
xsteern_seg10 idacn inverse_seg10 drain_seg10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xsteerp_seg10
xunit_seg10 drain_seg10 iunit vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xunit_bin0

* seg11, 32 units
xpassn_seg11 held_seg11 ckb seg11 vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ as xpassn_bin0
xpassp_seg11 held_seg11 ck seg11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xpassp_bin0
xinvn_seg11 inverse_seg11 held_seg11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xinvn_bin0
xinvp_seg11 inverse_seg11 held_seg11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xinvn_bin0
xsteerp_seg11 idacp held_seg11 drain_seg11 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xsteerp_seg0
xsteern_seg11 idacn inverse_seg11 drain_seg11 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xsteerp_seg11
xunit_seg11 drain_seg11 iunit vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xunit_bin0

* seg12, 32 units
xpassn_seg12 held_seg12 ckb seg12 vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ as xpassn_bin0
xpassp_seg12 held_seg12 ck seg12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xpassp_bin0
xinvn_seg12 inverse_seg12 held_seg12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xinvn_bin0
xinvp_seg12 inverse_seg12 held_seg12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xinvn_bin0
xsteerp_seg12 idacp held_seg12 drain_seg12 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xsteerp_seg0
xsteern_seg12 idacn inverse_seg12 drain_seg12 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xsteerp_seg12
xunit_seg12 drain_seg12 iunit vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xunit_bin0

* seg13, 32 units
xpassn_seg13 held_seg13 ckb seg13 vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ as xpassn_bin0
xpassp_seg13 held_seg13 ck seg13 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xpassp_bin0
xinvn_seg13 inverse_seg13 held_seg13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xinvn_bin0
xinvp_seg13 inverse_seg13 held_seg13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xinvn_bin0
xsteerp_seg13 idacp held_seg13 drain_seg13 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xsteerp_seg0
xsteern_seg13 idacn inverse_seg13 drain_seg13 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xsteerp_seg13
xunit_seg13 drain_seg13 iunit vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xunit_bin0

* seg14, 32 units
xpassn_seg14 held_seg14 ckb seg14 vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ as xpassn_bin0
xpassp_seg14 held_seg14 ck seg14 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xpassp_bin0
xinvn_seg14 inverse_seg14 held_seg14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xinvn_bin0
xinvp_seg14 inverse_seg14 held_seg14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xinvn_bin0
xsteerp_seg14 idacp held_seg14 drain_seg14 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xsteerp_seg0
xsteern_seg14 idacn inverse_seg14 drain_seg14 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xsteerp_seg14
xunit_seg14 drain_seg14 iunit vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xunit_bin0

cw_idacp idacp vss 5f $ estimated wire load
cw_idacn idacn vss 5f $ estimated wire load
.ends tdac
