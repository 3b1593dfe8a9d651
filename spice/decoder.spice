.subckt decoder t_hi t_mid t_lo msb lsb vdd vss winvn=0.65 winvp=1.3 wxorn=1 wxorp=2

* msb buffer
xmidn mid_b t_mid vss vss sky130_fd_pr__nfet_01v8 w={winvn} l=0.15 ad={winvn*0.29} as={winvn*0.29} pd={2*winvn+0.58} ps={2*winvn+0.58} $ placeholder
xmidp mid_b t_mid vdd vdd sky130_fd_pr__pfet_01v8 w={winvp} l=0.15 ad={winvp*0.29} as={winvp*0.29} pd={2*winvp+0.58} ps={2*winvp+0.58} $ placeholder
xmsbn msb mid_b vss vss sky130_fd_pr__nfet_01v8 w={winvn} l=0.15 ad={winvn*0.29} as={winvn*0.29} pd={2*winvn+0.58} ps={2*winvn+0.58} $ placeholder
xmsbp msb mid_b vdd vdd sky130_fd_pr__pfet_01v8 w={winvp} l=0.15 ad={winvp*0.29} as={winvp*0.29} pd={2*winvp+0.58} ps={2*winvp+0.58} $ placeholder

* complements for the xor
xhin hi_b t_hi vss vss sky130_fd_pr__nfet_01v8 w={winvn} l=0.15 ad={winvn*0.29} as={winvn*0.29} pd={2*winvn+0.58} ps={2*winvn+0.58} $ placeholder
xhip hi_b t_hi vdd vdd sky130_fd_pr__pfet_01v8 w={winvp} l=0.15 ad={winvp*0.29} as={winvp*0.29} pd={2*winvp+0.58} ps={2*winvp+0.58} $ placeholder
xlon lo_b t_lo vss vss sky130_fd_pr__nfet_01v8 w={winvn} l=0.15 ad={winvn*0.29} as={winvn*0.29} pd={2*winvn+0.58} ps={2*winvn+0.58} $ placeholder
xlop lo_b t_lo vdd vdd sky130_fd_pr__pfet_01v8 w={winvp} l=0.15 ad={winvp*0.29} as={winvp*0.29} pd={2*winvp+0.58} ps={2*winvp+0.58} $ placeholder

* lsb = t_lo xor t_hi, pulled low when the inputs agree
xsamen1 lsb t_lo same1 vss sky130_fd_pr__nfet_01v8 w={wxorn} l=0.15 ad={wxorn*0.29} as={wxorn*0.15} pd={2*wxorn+0.58} ps={wxorn+0.3} $ placeholder
xsamen2 same1 t_hi vss vss sky130_fd_pr__nfet_01v8 w={wxorn} l=0.15 ad={wxorn*0.15} as={wxorn*0.29} pd={wxorn+0.3} ps={2*wxorn+0.58} $ placeholder
xsamen3 lsb lo_b same2 vss sky130_fd_pr__nfet_01v8 w={wxorn} l=0.15 ad={wxorn*0.29} as={wxorn*0.15} pd={2*wxorn+0.58} ps={wxorn+0.3} $ placeholder
xsamen4 same2 hi_b vss vss sky130_fd_pr__nfet_01v8 w={wxorn} l=0.15 ad={wxorn*0.15} as={wxorn*0.29} pd={wxorn+0.3} ps={2*wxorn+0.58} $ placeholder
xdiffp1 differ t_lo vdd vdd sky130_fd_pr__pfet_01v8 w={wxorp} l=0.15 ad={wxorp*0.29} as={wxorp*0.29} pd={2*wxorp+0.58} ps={2*wxorp+0.58} $ placeholder
xdiffp2 differ t_hi vdd vdd sky130_fd_pr__pfet_01v8 w={wxorp} l=0.15 ad={wxorp*0.29} as={wxorp*0.29} pd={2*wxorp+0.58} ps={2*wxorp+0.58} $ placeholder
xdiffp3 lsb lo_b differ vdd sky130_fd_pr__pfet_01v8 w={wxorp} l=0.15 ad={wxorp*0.29} as={wxorp*0.29} pd={2*wxorp+0.58} ps={2*wxorp+0.58} $ placeholder
xdiffp4 lsb hi_b differ vdd sky130_fd_pr__pfet_01v8 w={wxorp} l=0.15 ad={wxorp*0.29} as={wxorp*0.29} pd={2*wxorp+0.58} ps={2*wxorp+0.58} $ placeholder

cw_msb msb vss 2f $ estimated wire load
cw_lsb lsb vss 2f $ estimated wire load
.ends decoder
