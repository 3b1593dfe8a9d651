.subckt rx_term padp padn vtt vdd vss
+ wtermination=5.73 ltermination=2.25 wdivider=0.35 ldivider=4
+ adiode=40 pdiode=44 wbypass=30 lbypass=30

* pad clamps
* rs_int is zeroed as in the kit's own esd wrappers, because the 0.6 nohm default leaves the pd2nw junction with an unsolved operating point
xclampnp vss padp sky130_fd_pr__diode_pw2nd_05v5 area={adiode} perim={pdiode} rs_int=0 $ 20 x 2 um, 36 fF at 1.25 V reverse, kit model at tt
xclamppp padp vdd sky130_fd_pr__diode_pd2nw_05v5 area={adiode} perim={pdiode} rs_int=0 $ 20 x 2 um, 28 fF at 0.55 V reverse, kit model at tt
xclampnn vss padn sky130_fd_pr__diode_pw2nd_05v5 area={adiode} perim={pdiode} rs_int=0 $ as xclampnp
xclamppn padn vdd sky130_fd_pr__diode_pd2nw_05v5 area={adiode} perim={pdiode} rs_int=0 $ as xclamppp
cw_padp padp vss 131f $ estimated wire load
cw_padn padn vss 131f $ estimated wire load

* termination legs
xtermp padp vtt vss sky130_fd_pr__res_high_po w={wtermination} l={ltermination} m=4 mult=4 $ four 200 ohm legs, head 58.6 ohm each counted: 50.1 ohm at tt
xtermn padn vtt vss sky130_fd_pr__res_high_po w={wtermination} l={ltermination} m=4 mult=4 $ as xtermp

* vtt divider, 9 of 13 units below vtt
xtop1 vdd top1 vss sky130_fd_pr__res_high_po w={wdivider} l={ldivider} $ 4.94 kohm unit, 13 units draw 28 uA at tt
xtop2 top1 top2 vss sky130_fd_pr__res_high_po w={wdivider} l={ldivider} $ unit
xtop3 top2 top3 vss sky130_fd_pr__res_high_po w={wdivider} l={ldivider} $ unit
xtop4 top3 vtt vss sky130_fd_pr__res_high_po w={wdivider} l={ldivider} $ unit
xbottom1 vtt bottom1 vss sky130_fd_pr__res_high_po w={wdivider} l={ldivider} $ unit
xbottom2 bottom1 bottom2 vss sky130_fd_pr__res_high_po w={wdivider} l={ldivider} $ unit
xbottom3 bottom2 bottom3 vss sky130_fd_pr__res_high_po w={wdivider} l={ldivider} $ unit
xbottom4 bottom3 bottom4 vss sky130_fd_pr__res_high_po w={wdivider} l={ldivider} $ unit
xbottom5 bottom4 bottom5 vss sky130_fd_pr__res_high_po w={wdivider} l={ldivider} $ unit
xbottom6 bottom5 bottom6 vss sky130_fd_pr__res_high_po w={wdivider} l={ldivider} $ unit
xbottom7 bottom6 bottom7 vss sky130_fd_pr__res_high_po w={wdivider} l={ldivider} $ unit
xbottom8 bottom7 bottom8 vss sky130_fd_pr__res_high_po w={wdivider} l={ldivider} $ unit
xbottom9 bottom8 vss vss sky130_fd_pr__res_high_po w={wdivider} l={ldivider} $ unit
xbypass vtt vss sky130_fd_pr__cap_mim_m3_1 w={wbypass} l={lbypass} m=5 mult=5 $ 9.3 pF against the 12.8 kohm divider source, holds vtt through common-mode steps
.ends rx_term
