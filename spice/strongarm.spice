.subckt strongarm inp inn outp outn clk vdd vss
+ win=16 wtail=4 wcrossn=2 wcrossp=2 wpre=1 wbufn=0.42 wbufp=0.84 wdriven=1 wdrivep=2

* input pair and clocked tail
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w={wtail} l=0.15 ad={wtail*0.29} as={wtail*0.29} pd={2*wtail+0.58} ps={2*wtail+0.58} $ 452 uA/um at Vgs 1.8 V and Vds 0.9 V, nfet_01v8 tt table: 1.8 mA at the edge, and 0.5 mV at the slicer input reaches the outputs 329 ps after clk at ss
xinp fn inp tail vss sky130_fd_pr__nfet_01v8_lvt w={win} l=0.15 ad={win*0.29} as={win*0.29} pd={2*win+0.58} ps={2*win+0.58} $ 2.4 um2 for matching: 5 mV of vth sigma a pair, half the 0.6 um2 pair's; 10 fF on each integrating node while clk is low, and as fast as the 0.6 um2 pair at ss
xinn fp inn tail vss sky130_fd_pr__nfet_01v8_lvt w={win} l=0.15 ad={win*0.29} as={win*0.29} pd={2*win+0.58} ps={2*win+0.58} $ as xinp

* cross-coupled pair
xcrossnn latn latp fn vss sky130_fd_pr__nfet_01v8 w={wcrossn} l=0.15 ad={wcrossn*0.29} as={wcrossn*0.29} pd={2*wcrossn+0.58} ps={2*wcrossn+0.58} $ an eighth of the input width, so the inputs set the imbalance before the latch takes over
xcrossnp latp latn fp vss sky130_fd_pr__nfet_01v8 w={wcrossn} l=0.15 ad={wcrossn*0.29} as={wcrossn*0.29} pd={2*wcrossn+0.58} ps={2*wcrossn+0.58} $ as xcrossnn
xcrosspn latn latp vdd vdd sky130_fd_pr__pfet_01v8 w={wcrossp} l=0.15 ad={wcrossp*0.29} as={wcrossp*0.29} pd={2*wcrossp+0.58} ps={2*wcrossp+0.58} $ as xcrossnn
xcrosspp latp latn vdd vdd sky130_fd_pr__pfet_01v8 w={wcrossp} l=0.15 ad={wcrossp*0.29} as={wcrossp*0.29} pd={2*wcrossp+0.58} ps={2*wcrossp+0.58} $ as xcrossnn

* precharge while clk is low
xprelatn latn clk vdd vdd sky130_fd_pr__pfet_01v8 w={wpre} l=0.15 ad={wpre*0.29} as={wpre*0.29} pd={2*wpre+0.58} ps={2*wpre+0.58} $ 1 um restores every node within the 450 ps that clk is low at ss
xprelatp latp clk vdd vdd sky130_fd_pr__pfet_01v8 w={wpre} l=0.15 ad={wpre*0.29} as={wpre*0.29} pd={2*wpre+0.58} ps={2*wpre+0.58} $ as xprelatn
xprefn fn clk vdd vdd sky130_fd_pr__pfet_01v8 w={wpre} l=0.15 ad={wpre*0.29} as={wpre*0.29} pd={2*wpre+0.58} ps={2*wpre+0.58} $ as xprelatn
xprefp fp clk vdd vdd sky130_fd_pr__pfet_01v8 w={wpre} l=0.15 ad={wpre*0.29} as={wpre*0.29} pd={2*wpre+0.58} ps={2*wpre+0.58} $ as xprelatn
xequallat latn clk latp vdd sky130_fd_pr__pfet_01v8 w={wpre} l=0.15 ad={wpre*0.29} as={wpre*0.29} pd={2*wpre+0.58} ps={2*wpre+0.58} $ shorts the latch nodes: without it the side that fell last cycle stays 0.5 mV low at ss and repeats the decision
xequalf fn clk fp vdd sky130_fd_pr__pfet_01v8 w={wpre} l=0.15 ad={wpre*0.29} as={wpre*0.29} pd={2*wpre+0.58} ps={2*wpre+0.58} $ as xequallat

* output buffers
* The NAND latch loads its two inputs unequally while it holds a decision, and the latch nodes
* are still near balance when that matters, so the latch only ever drives two equal inverters.
xbufnn bufn latn vss vss sky130_fd_pr__nfet_01v8 w={wbufn} l=0.15 ad={wbufn*0.29} as={wbufn*0.29} pd={2*wbufn+0.58} ps={2*wbufn+0.58} $ minimum, delay tt table Wn 0.42 ratio 2: 68 and 73 ps
xbufpn bufn latn vdd vdd sky130_fd_pr__pfet_01v8 w={wbufp} l=0.15 ad={wbufp*0.29} as={wbufp*0.29} pd={2*wbufp+0.58} ps={2*wbufp+0.58} $ as xbufnn
xbufnp bufp latp vss vss sky130_fd_pr__nfet_01v8 w={wbufn} l=0.15 ad={wbufn*0.29} as={wbufn*0.29} pd={2*wbufn+0.58} ps={2*wbufn+0.58} $ as xbufnn
xbufpp bufp latp vdd vdd sky130_fd_pr__pfet_01v8 w={wbufp} l=0.15 ad={wbufp*0.29} as={wbufp*0.29} pd={2*wbufp+0.58} ps={2*wbufp+0.58} $ as xbufnn
xdrivenn outn bufn vss vss sky130_fd_pr__nfet_01v8 w={wdriven} l=0.15 ad={wdriven*0.29} as={wdriven*0.29} pd={2*wdriven+0.58} ps={2*wdriven+0.58} $ delay tt table Wn 1 ratio 2: 63 and 71 ps into the srlatch
xdrivepn outn bufn vdd vdd sky130_fd_pr__pfet_01v8 w={wdrivep} l=0.15 ad={wdrivep*0.29} as={wdrivep*0.29} pd={2*wdrivep+0.58} ps={2*wdrivep+0.58} $ as xdrivenn
xdrivenp outp bufp vss vss sky130_fd_pr__nfet_01v8 w={wdriven} l=0.15 ad={wdriven*0.29} as={wdriven*0.29} pd={2*wdriven+0.58} ps={2*wdriven+0.58} $ as xdrivenn
xdrivepp outp bufp vdd vdd sky130_fd_pr__pfet_01v8 w={wdrivep} l=0.15 ad={wdrivep*0.29} as={wdrivep*0.29} pd={2*wdrivep+0.58} ps={2*wdrivep+0.58} $ as xdrivenn
cw_outp outp vss 2f $ estimated wire load
cw_outn outn vss 2f $ estimated wire load
.ends strongarm
