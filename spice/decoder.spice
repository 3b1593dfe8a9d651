.subckt decoder t_hi t_mid t_lo msb lsb vdd vss
+ winvn=0.65 winvp=1.3 wxorn=1 wxorp=2

* msb buffer
xmidn mid_b t_mid vss vss sky130_fd_pr__nfet_01v8 w={winvn} l=0.15 ad={winvn*0.29} as={winvn*0.29} pd={2*winvn+0.58} ps={2*winvn+0.58} $ inv Wn 0.65 Wp/Wn 2, tt delay table: 66 ps at fan-out 4
xmidp mid_b t_mid vdd vdd sky130_fd_pr__pfet_01v8 w={winvp} l=0.15 ad={winvp*0.29} as={winvp*0.29} pd={2*winvp+0.58} ps={2*winvp+0.58} $ inv Wn 0.65 Wp/Wn 2, tt delay table: 73 ps rising at fan-out 4
xmsbn msb mid_b vss vss sky130_fd_pr__nfet_01v8 w={winvn} l=0.15 ad={winvn*0.29} as={winvn*0.29} pd={2*winvn+0.58} ps={2*winvn+0.58} $ inv Wn 0.65 Wp/Wn 2, tt delay table: 66 ps at fan-out 4
xmsbp msb mid_b vdd vdd sky130_fd_pr__pfet_01v8 w={winvp} l=0.15 ad={winvp*0.29} as={winvp*0.29} pd={2*winvp+0.58} ps={2*winvp+0.58} $ inv Wn 0.65 Wp/Wn 2, tt delay table: 73 ps rising at fan-out 4

* complements for the xor
xhin hi_b t_hi vss vss sky130_fd_pr__nfet_01v8 w={winvn} l=0.15 ad={winvn*0.29} as={winvn*0.29} pd={2*winvn+0.58} ps={2*winvn+0.58} $ inv Wn 0.65 Wp/Wn 2, tt delay table: 66 ps at fan-out 4
xhip hi_b t_hi vdd vdd sky130_fd_pr__pfet_01v8 w={winvp} l=0.15 ad={winvp*0.29} as={winvp*0.29} pd={2*winvp+0.58} ps={2*winvp+0.58} $ inv Wn 0.65 Wp/Wn 2, tt delay table: 73 ps rising at fan-out 4
xlon lo_b t_lo vss vss sky130_fd_pr__nfet_01v8 w={winvn} l=0.15 ad={winvn*0.29} as={winvn*0.29} pd={2*winvn+0.58} ps={2*winvn+0.58} $ inv Wn 0.65 Wp/Wn 2, tt delay table: 66 ps at fan-out 4
xlop lo_b t_lo vdd vdd sky130_fd_pr__pfet_01v8 w={winvp} l=0.15 ad={winvp*0.29} as={winvp*0.29} pd={2*winvp+0.58} ps={2*winvp+0.58} $ inv Wn 0.65 Wp/Wn 2, tt delay table: 73 ps rising at fan-out 4

* lsb = t_lo xor t_hi, pulled low when the two agree
xsamen1 lsb t_lo same1 vss sky130_fd_pr__nfet_01v8 w={wxorn} l=0.15 ad={wxorn*0.29} as={wxorn*0.15} pd={2*wxorn+0.58} ps={wxorn+0.3} $ two in series match one 0.5 um pull-down, nfet_01v8 tt table: 452 uA/um
xsamen2 same1 t_hi vss vss sky130_fd_pr__nfet_01v8 w={wxorn} l=0.15 ad={wxorn*0.15} as={wxorn*0.29} pd={wxorn+0.3} ps={2*wxorn+0.58} $ two in series match one 0.5 um pull-down, nfet_01v8 tt table: 452 uA/um
xsamen3 lsb lo_b same2 vss sky130_fd_pr__nfet_01v8 w={wxorn} l=0.15 ad={wxorn*0.29} as={wxorn*0.15} pd={2*wxorn+0.58} ps={wxorn+0.3} $ two in series match one 0.5 um pull-down, nfet_01v8 tt table: 452 uA/um
xsamen4 same2 hi_b vss vss sky130_fd_pr__nfet_01v8 w={wxorn} l=0.15 ad={wxorn*0.15} as={wxorn*0.29} pd={wxorn+0.3} ps={2*wxorn+0.58} $ two in series match one 0.5 um pull-down, nfet_01v8 tt table: 452 uA/um
xdiffp1 differ t_lo vdd vdd sky130_fd_pr__pfet_01v8 w={wxorp} l=0.15 ad={wxorp*0.29} as={wxorp*0.29} pd={2*wxorp+0.58} ps={2*wxorp+0.58} $ two in series match one 1 um pull-up, pfet_01v8 tt table: 150 uA/um
xdiffp2 differ t_hi vdd vdd sky130_fd_pr__pfet_01v8 w={wxorp} l=0.15 ad={wxorp*0.29} as={wxorp*0.29} pd={2*wxorp+0.58} ps={2*wxorp+0.58} $ two in series match one 1 um pull-up, pfet_01v8 tt table: 150 uA/um
xdiffp3 lsb lo_b differ vdd sky130_fd_pr__pfet_01v8 w={wxorp} l=0.15 ad={wxorp*0.29} as={wxorp*0.29} pd={2*wxorp+0.58} ps={2*wxorp+0.58} $ two in series match one 1 um pull-up, pfet_01v8 tt table: 150 uA/um
xdiffp4 lsb hi_b differ vdd sky130_fd_pr__pfet_01v8 w={wxorp} l=0.15 ad={wxorp*0.29} as={wxorp*0.29} pd={2*wxorp+0.58} ps={2*wxorp+0.58} $ two in series match one 1 um pull-up, pfet_01v8 tt table: 150 uA/um

cw_msb msb vss 2f $ estimated wire load
cw_lsb lsb vss 2f $ estimated wire load
.ends decoder
