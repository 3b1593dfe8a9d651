.subckt tdac code0 code1 code2 code3 code4 code5 code6 code7 code8 idacp idacn iunit ck vdd vss
+ wunit=1 lunit=4 wlatn=0.42 wlatp=0.84 wweak=0.42

* local inverted clock
xckbn ckb ck vss vss sky130_fd_pr__nfet_01v8 w={wlatn} l=0.15 ad={wlatn*0.29} as={wlatn*0.29} pd={2*wlatn+0.58} ps={2*wlatn+0.58} $ minimum, fan-out-of-4 delays 68 and 73 ps, delay tt table Wn 0.42 ratio 2
xckbp ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w={wlatp} l=0.15 ad={wlatp*0.29} as={wlatp*0.29} pd={2*wlatp+0.58} ps={2*wlatp+0.58} $ as xckbn

* unit reference
xref iunit iunit vss vss sky130_fd_pr__nfet_01v8 w={wunit} l={lunit} m=7 mult=7 ad={wunit*0.29} as={wunit*0.29} pd={2*wunit+0.58} ps={2*wunit+0.58} $ seven units take iunit; with the dacbias ratio this sets the unit current

* bit 0
xpassn0 sample0 ckb code0 vss sky130_fd_pr__nfet_01v8 w={wlatn} l=0.15 ad={wlatn*0.29} as={wlatn*0.29} pd={2*wlatn+0.58} ps={2*wlatn+0.58} $ minimum: the bench code source is 1 kohm and the bit has the whole reset half
xpassp0 sample0 ck code0 vdd sky130_fd_pr__pfet_01v8 w={wlatn} l=0.15 ad={wlatn*0.29} as={wlatn*0.29} pd={2*wlatn+0.58} ps={2*wlatn+0.58} $ as xpassn0
xinvn0 inverse0 sample0 vss vss sky130_fd_pr__nfet_01v8 w={wlatn} l=0.15 ad={wlatn*0.29} as={wlatn*0.29} pd={2*wlatn+0.58} ps={2*wlatn+0.58} $ minimum inverter, delay tt table Wn 0.42 ratio 2: 68 and 73 ps
xinvp0 inverse0 sample0 vdd vdd sky130_fd_pr__pfet_01v8 w={wlatp} l=0.15 ad={wlatp*0.29} as={wlatp*0.29} pd={2*wlatp+0.58} ps={2*wlatp+0.58} $ as xinvn0
xbufn0 bit0 inverse0 vss vss sky130_fd_pr__nfet_01v8 w={wlatn} l=0.15 ad={wlatn*0.29} as={wlatn*0.29} pd={2*wlatn+0.58} ps={2*wlatn+0.58} $ as xinvn0
xbufp0 bit0 inverse0 vdd vdd sky130_fd_pr__pfet_01v8 w={wlatp} l=0.15 ad={wlatp*0.29} as={wlatp*0.29} pd={2*wlatp+0.58} ps={2*wlatp+0.58} $ as xinvn0
xholdn0 sample0 inverse0 holdn0 vss sky130_fd_pr__nfet_01v8 w={wweak} l=0.15 ad={wweak*0.29} as={wweak*0.29} pd={2*wweak+0.58} ps={2*wweak+0.58} $ minimum keeper, enabled while ck is high
xholdnc0 holdn0 ck vss vss sky130_fd_pr__nfet_01v8 w={wweak} l=0.15 ad={wweak*0.29} as={wweak*0.29} pd={2*wweak+0.58} ps={2*wweak+0.58} $ as xholdn0
xholdp0 sample0 inverse0 holdp0 vdd sky130_fd_pr__pfet_01v8 w={wweak} l=0.15 ad={wweak*0.29} as={wweak*0.29} pd={2*wweak+0.58} ps={2*wweak+0.58} $ as xholdn0
xholdpc0 holdp0 ckb vdd vdd sky130_fd_pr__pfet_01v8 w={wweak} l=0.15 ad={wweak*0.29} as={wweak*0.29} pd={2*wweak+0.58} ps={2*wweak+0.58} $ as xholdn0
xsteerp0 idacp bit0 drain0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} $ minimum switch
xsteern0 idacn inverse0 drain0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} $ as xsteerp0
xunit0 drain0 iunit vss vss sky130_fd_pr__nfet_01v8 w={wunit} l={lunit} m=1 mult=1 ad={wunit*0.29} as={wunit*0.29} pd={2*wunit+0.58} ps={2*wunit+0.58} $ 0.43 uA at Vgs 0.67 V from the kit model, L 4 being beyond the tables; 4 um2 for matching, vdsat 0.13 V with 0.15 V to spare at the top code at ss

* bit 1
xpassn1 sample1 ckb code1 vss sky130_fd_pr__nfet_01v8 w={wlatn} l=0.15 ad={wlatn*0.29} as={wlatn*0.29} pd={2*wlatn+0.58} ps={2*wlatn+0.58} $ as xpassn0
xpassp1 sample1 ck code1 vdd sky130_fd_pr__pfet_01v8 w={wlatn} l=0.15 ad={wlatn*0.29} as={wlatn*0.29} pd={2*wlatn+0.58} ps={2*wlatn+0.58} $ as xpassn0
xinvn1 inverse1 sample1 vss vss sky130_fd_pr__nfet_01v8 w={wlatn} l=0.15 ad={wlatn*0.29} as={wlatn*0.29} pd={2*wlatn+0.58} ps={2*wlatn+0.58} $ as xinvn0
xinvp1 inverse1 sample1 vdd vdd sky130_fd_pr__pfet_01v8 w={wlatp} l=0.15 ad={wlatp*0.29} as={wlatp*0.29} pd={2*wlatp+0.58} ps={2*wlatp+0.58} $ as xinvn1
xbufn1 bit1 inverse1 vss vss sky130_fd_pr__nfet_01v8 w={wlatn} l=0.15 ad={wlatn*0.29} as={wlatn*0.29} pd={2*wlatn+0.58} ps={2*wlatn+0.58} $ as xinvn1
xbufp1 bit1 inverse1 vdd vdd sky130_fd_pr__pfet_01v8 w={wlatp} l=0.15 ad={wlatp*0.29} as={wlatp*0.29} pd={2*wlatp+0.58} ps={2*wlatp+0.58} $ as xinvn1
xholdn1 sample1 inverse1 holdn1 vss sky130_fd_pr__nfet_01v8 w={wweak} l=0.15 ad={wweak*0.29} as={wweak*0.29} pd={2*wweak+0.58} ps={2*wweak+0.58} $ as xholdn0
xholdnc1 holdn1 ck vss vss sky130_fd_pr__nfet_01v8 w={wweak} l=0.15 ad={wweak*0.29} as={wweak*0.29} pd={2*wweak+0.58} ps={2*wweak+0.58} $ as xholdn0
xholdp1 sample1 inverse1 holdp1 vdd sky130_fd_pr__pfet_01v8 w={wweak} l=0.15 ad={wweak*0.29} as={wweak*0.29} pd={2*wweak+0.58} ps={2*wweak+0.58} $ as xholdn0
xholdpc1 holdp1 ckb vdd vdd sky130_fd_pr__pfet_01v8 w={wweak} l=0.15 ad={wweak*0.29} as={wweak*0.29} pd={2*wweak+0.58} ps={2*wweak+0.58} $ as xholdn0
xsteerp1 idacp bit1 drain1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} $ as xsteerp0
xsteern1 idacn inverse1 drain1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} $ as xsteerp1
xunit1 drain1 iunit vss vss sky130_fd_pr__nfet_01v8 w={wunit} l={lunit} m=2 mult=2 ad={wunit*0.29} as={wunit*0.29} pd={2*wunit+0.58} ps={2*wunit+0.58} $ as xunit0

* bit 2
xpassn2 sample2 ckb code2 vss sky130_fd_pr__nfet_01v8 w={wlatn} l=0.15 ad={wlatn*0.29} as={wlatn*0.29} pd={2*wlatn+0.58} ps={2*wlatn+0.58} $ as xpassn0
xpassp2 sample2 ck code2 vdd sky130_fd_pr__pfet_01v8 w={wlatn} l=0.15 ad={wlatn*0.29} as={wlatn*0.29} pd={2*wlatn+0.58} ps={2*wlatn+0.58} $ as xpassn0
xinvn2 inverse2 sample2 vss vss sky130_fd_pr__nfet_01v8 w={wlatn} l=0.15 ad={wlatn*0.29} as={wlatn*0.29} pd={2*wlatn+0.58} ps={2*wlatn+0.58} $ as xinvn0
xinvp2 inverse2 sample2 vdd vdd sky130_fd_pr__pfet_01v8 w={wlatp} l=0.15 ad={wlatp*0.29} as={wlatp*0.29} pd={2*wlatp+0.58} ps={2*wlatp+0.58} $ as xinvn2
xbufn2 bit2 inverse2 vss vss sky130_fd_pr__nfet_01v8 w={wlatn} l=0.15 ad={wlatn*0.29} as={wlatn*0.29} pd={2*wlatn+0.58} ps={2*wlatn+0.58} $ as xinvn2
xbufp2 bit2 inverse2 vdd vdd sky130_fd_pr__pfet_01v8 w={wlatp} l=0.15 ad={wlatp*0.29} as={wlatp*0.29} pd={2*wlatp+0.58} ps={2*wlatp+0.58} $ as xinvn2
xholdn2 sample2 inverse2 holdn2 vss sky130_fd_pr__nfet_01v8 w={wweak} l=0.15 ad={wweak*0.29} as={wweak*0.29} pd={2*wweak+0.58} ps={2*wweak+0.58} $ as xholdn0
xholdnc2 holdn2 ck vss vss sky130_fd_pr__nfet_01v8 w={wweak} l=0.15 ad={wweak*0.29} as={wweak*0.29} pd={2*wweak+0.58} ps={2*wweak+0.58} $ as xholdn0
xholdp2 sample2 inverse2 holdp2 vdd sky130_fd_pr__pfet_01v8 w={wweak} l=0.15 ad={wweak*0.29} as={wweak*0.29} pd={2*wweak+0.58} ps={2*wweak+0.58} $ as xholdn0
xholdpc2 holdp2 ckb vdd vdd sky130_fd_pr__pfet_01v8 w={wweak} l=0.15 ad={wweak*0.29} as={wweak*0.29} pd={2*wweak+0.58} ps={2*wweak+0.58} $ as xholdn0
xsteerp2 idacp bit2 drain2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} $ as xsteerp0
xsteern2 idacn inverse2 drain2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} $ as xsteerp2
xunit2 drain2 iunit vss vss sky130_fd_pr__nfet_01v8 w={wunit} l={lunit} m=4 mult=4 ad={wunit*0.29} as={wunit*0.29} pd={2*wunit+0.58} ps={2*wunit+0.58} $ as xunit0

* bit 3
xpassn3 sample3 ckb code3 vss sky130_fd_pr__nfet_01v8 w={wlatn} l=0.15 ad={wlatn*0.29} as={wlatn*0.29} pd={2*wlatn+0.58} ps={2*wlatn+0.58} $ as xpassn0
xpassp3 sample3 ck code3 vdd sky130_fd_pr__pfet_01v8 w={wlatn} l=0.15 ad={wlatn*0.29} as={wlatn*0.29} pd={2*wlatn+0.58} ps={2*wlatn+0.58} $ as xpassn0
xinvn3 inverse3 sample3 vss vss sky130_fd_pr__nfet_01v8 w={wlatn} l=0.15 ad={wlatn*0.29} as={wlatn*0.29} pd={2*wlatn+0.58} ps={2*wlatn+0.58} $ as xinvn0
xinvp3 inverse3 sample3 vdd vdd sky130_fd_pr__pfet_01v8 w={wlatp} l=0.15 ad={wlatp*0.29} as={wlatp*0.29} pd={2*wlatp+0.58} ps={2*wlatp+0.58} $ as xinvn3
xbufn3 bit3 inverse3 vss vss sky130_fd_pr__nfet_01v8 w={wlatn} l=0.15 ad={wlatn*0.29} as={wlatn*0.29} pd={2*wlatn+0.58} ps={2*wlatn+0.58} $ as xinvn3
xbufp3 bit3 inverse3 vdd vdd sky130_fd_pr__pfet_01v8 w={wlatp} l=0.15 ad={wlatp*0.29} as={wlatp*0.29} pd={2*wlatp+0.58} ps={2*wlatp+0.58} $ as xinvn3
xholdn3 sample3 inverse3 holdn3 vss sky130_fd_pr__nfet_01v8 w={wweak} l=0.15 ad={wweak*0.29} as={wweak*0.29} pd={2*wweak+0.58} ps={2*wweak+0.58} $ as xholdn0
xholdnc3 holdn3 ck vss vss sky130_fd_pr__nfet_01v8 w={wweak} l=0.15 ad={wweak*0.29} as={wweak*0.29} pd={2*wweak+0.58} ps={2*wweak+0.58} $ as xholdn0
xholdp3 sample3 inverse3 holdp3 vdd sky130_fd_pr__pfet_01v8 w={wweak} l=0.15 ad={wweak*0.29} as={wweak*0.29} pd={2*wweak+0.58} ps={2*wweak+0.58} $ as xholdn0
xholdpc3 holdp3 ckb vdd vdd sky130_fd_pr__pfet_01v8 w={wweak} l=0.15 ad={wweak*0.29} as={wweak*0.29} pd={2*wweak+0.58} ps={2*wweak+0.58} $ as xholdn0
xsteerp3 idacp bit3 drain3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} $ as xsteerp0
xsteern3 idacn inverse3 drain3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} $ as xsteerp3
xunit3 drain3 iunit vss vss sky130_fd_pr__nfet_01v8 w={wunit} l={lunit} m=8 mult=8 ad={wunit*0.29} as={wunit*0.29} pd={2*wunit+0.58} ps={2*wunit+0.58} $ as xunit0

* bit 4
xpassn4 sample4 ckb code4 vss sky130_fd_pr__nfet_01v8 w={wlatn} l=0.15 ad={wlatn*0.29} as={wlatn*0.29} pd={2*wlatn+0.58} ps={2*wlatn+0.58} $ as xpassn0
xpassp4 sample4 ck code4 vdd sky130_fd_pr__pfet_01v8 w={wlatn} l=0.15 ad={wlatn*0.29} as={wlatn*0.29} pd={2*wlatn+0.58} ps={2*wlatn+0.58} $ as xpassn0
xinvn4 inverse4 sample4 vss vss sky130_fd_pr__nfet_01v8 w={wlatn} l=0.15 ad={wlatn*0.29} as={wlatn*0.29} pd={2*wlatn+0.58} ps={2*wlatn+0.58} $ as xinvn0
xinvp4 inverse4 sample4 vdd vdd sky130_fd_pr__pfet_01v8 w={wlatp} l=0.15 ad={wlatp*0.29} as={wlatp*0.29} pd={2*wlatp+0.58} ps={2*wlatp+0.58} $ as xinvn4
xbufn4 bit4 inverse4 vss vss sky130_fd_pr__nfet_01v8 w={wlatn} l=0.15 ad={wlatn*0.29} as={wlatn*0.29} pd={2*wlatn+0.58} ps={2*wlatn+0.58} $ as xinvn4
xbufp4 bit4 inverse4 vdd vdd sky130_fd_pr__pfet_01v8 w={wlatp} l=0.15 ad={wlatp*0.29} as={wlatp*0.29} pd={2*wlatp+0.58} ps={2*wlatp+0.58} $ as xinvn4
xholdn4 sample4 inverse4 holdn4 vss sky130_fd_pr__nfet_01v8 w={wweak} l=0.15 ad={wweak*0.29} as={wweak*0.29} pd={2*wweak+0.58} ps={2*wweak+0.58} $ as xholdn0
xholdnc4 holdn4 ck vss vss sky130_fd_pr__nfet_01v8 w={wweak} l=0.15 ad={wweak*0.29} as={wweak*0.29} pd={2*wweak+0.58} ps={2*wweak+0.58} $ as xholdn0
xholdp4 sample4 inverse4 holdp4 vdd sky130_fd_pr__pfet_01v8 w={wweak} l=0.15 ad={wweak*0.29} as={wweak*0.29} pd={2*wweak+0.58} ps={2*wweak+0.58} $ as xholdn0
xholdpc4 holdp4 ckb vdd vdd sky130_fd_pr__pfet_01v8 w={wweak} l=0.15 ad={wweak*0.29} as={wweak*0.29} pd={2*wweak+0.58} ps={2*wweak+0.58} $ as xholdn0
xsteerp4 idacp bit4 drain4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} $ 0.42 um for 16 units, from here up the switch width follows the bit weight; 188 uA/um at Vgs 1.35 V and Vds 0.3 V, nfet_01v8 tt table
xsteern4 idacn inverse4 drain4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} $ as xsteerp4
xunit4 drain4 iunit vss vss sky130_fd_pr__nfet_01v8 w={wunit} l={lunit} m=16 mult=16 ad={wunit*0.29} as={wunit*0.29} pd={2*wunit+0.58} ps={2*wunit+0.58} $ as xunit0

* bit 5
xpassn5 sample5 ckb code5 vss sky130_fd_pr__nfet_01v8 w={wlatn} l=0.15 ad={wlatn*0.29} as={wlatn*0.29} pd={2*wlatn+0.58} ps={2*wlatn+0.58} $ as xpassn0
xpassp5 sample5 ck code5 vdd sky130_fd_pr__pfet_01v8 w={wlatn} l=0.15 ad={wlatn*0.29} as={wlatn*0.29} pd={2*wlatn+0.58} ps={2*wlatn+0.58} $ as xpassn0
xinvn5 inverse5 sample5 vss vss sky130_fd_pr__nfet_01v8 w={wlatn} l=0.15 ad={wlatn*0.29} as={wlatn*0.29} pd={2*wlatn+0.58} ps={2*wlatn+0.58} $ as xinvn0
xinvp5 inverse5 sample5 vdd vdd sky130_fd_pr__pfet_01v8 w={wlatp} l=0.15 ad={wlatp*0.29} as={wlatp*0.29} pd={2*wlatp+0.58} ps={2*wlatp+0.58} $ as xinvn5
xbufn5 bit5 inverse5 vss vss sky130_fd_pr__nfet_01v8 w={wlatn} l=0.15 ad={wlatn*0.29} as={wlatn*0.29} pd={2*wlatn+0.58} ps={2*wlatn+0.58} $ as xinvn5
xbufp5 bit5 inverse5 vdd vdd sky130_fd_pr__pfet_01v8 w={wlatp} l=0.15 ad={wlatp*0.29} as={wlatp*0.29} pd={2*wlatp+0.58} ps={2*wlatp+0.58} $ as xinvn5
xholdn5 sample5 inverse5 holdn5 vss sky130_fd_pr__nfet_01v8 w={wweak} l=0.15 ad={wweak*0.29} as={wweak*0.29} pd={2*wweak+0.58} ps={2*wweak+0.58} $ as xholdn0
xholdnc5 holdn5 ck vss vss sky130_fd_pr__nfet_01v8 w={wweak} l=0.15 ad={wweak*0.29} as={wweak*0.29} pd={2*wweak+0.58} ps={2*wweak+0.58} $ as xholdn0
xholdp5 sample5 inverse5 holdp5 vdd sky130_fd_pr__pfet_01v8 w={wweak} l=0.15 ad={wweak*0.29} as={wweak*0.29} pd={2*wweak+0.58} ps={2*wweak+0.58} $ as xholdn0
xholdpc5 holdp5 ckb vdd vdd sky130_fd_pr__pfet_01v8 w={wweak} l=0.15 ad={wweak*0.29} as={wweak*0.29} pd={2*wweak+0.58} ps={2*wweak+0.58} $ as xholdn0
xsteerp5 idacp bit5 drain5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58} $ 2 times xsteerp4
xsteern5 idacn inverse5 drain5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58} $ as xsteerp5
xunit5 drain5 iunit vss vss sky130_fd_pr__nfet_01v8 w={wunit} l={lunit} m=32 mult=32 ad={wunit*0.29} as={wunit*0.29} pd={2*wunit+0.58} ps={2*wunit+0.58} $ as xunit0

* bit 6
xpassn6 sample6 ckb code6 vss sky130_fd_pr__nfet_01v8 w={wlatn} l=0.15 ad={wlatn*0.29} as={wlatn*0.29} pd={2*wlatn+0.58} ps={2*wlatn+0.58} $ as xpassn0
xpassp6 sample6 ck code6 vdd sky130_fd_pr__pfet_01v8 w={wlatn} l=0.15 ad={wlatn*0.29} as={wlatn*0.29} pd={2*wlatn+0.58} ps={2*wlatn+0.58} $ as xpassn0
xinvn6 inverse6 sample6 vss vss sky130_fd_pr__nfet_01v8 w={wlatn} l=0.15 ad={wlatn*0.29} as={wlatn*0.29} pd={2*wlatn+0.58} ps={2*wlatn+0.58} $ as xinvn0
xinvp6 inverse6 sample6 vdd vdd sky130_fd_pr__pfet_01v8 w={wlatp} l=0.15 ad={wlatp*0.29} as={wlatp*0.29} pd={2*wlatp+0.58} ps={2*wlatp+0.58} $ as xinvn6
xbufn6 bit6 inverse6 vss vss sky130_fd_pr__nfet_01v8 w={wlatn} l=0.15 ad={wlatn*0.29} as={wlatn*0.29} pd={2*wlatn+0.58} ps={2*wlatn+0.58} $ as xinvn6
xbufp6 bit6 inverse6 vdd vdd sky130_fd_pr__pfet_01v8 w={wlatp} l=0.15 ad={wlatp*0.29} as={wlatp*0.29} pd={2*wlatp+0.58} ps={2*wlatp+0.58} $ as xinvn6
xholdn6 sample6 inverse6 holdn6 vss sky130_fd_pr__nfet_01v8 w={wweak} l=0.15 ad={wweak*0.29} as={wweak*0.29} pd={2*wweak+0.58} ps={2*wweak+0.58} $ as xholdn0
xholdnc6 holdn6 ck vss vss sky130_fd_pr__nfet_01v8 w={wweak} l=0.15 ad={wweak*0.29} as={wweak*0.29} pd={2*wweak+0.58} ps={2*wweak+0.58} $ as xholdn0
xholdp6 sample6 inverse6 holdp6 vdd sky130_fd_pr__pfet_01v8 w={wweak} l=0.15 ad={wweak*0.29} as={wweak*0.29} pd={2*wweak+0.58} ps={2*wweak+0.58} $ as xholdn0
xholdpc6 holdp6 ckb vdd vdd sky130_fd_pr__pfet_01v8 w={wweak} l=0.15 ad={wweak*0.29} as={wweak*0.29} pd={2*wweak+0.58} ps={2*wweak+0.58} $ as xholdn0
xsteerp6 idacp bit6 drain6 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad={1.68*0.29} as={1.68*0.29} pd={2*1.68+0.58} ps={2*1.68+0.58} $ 4 times xsteerp4
xsteern6 idacn inverse6 drain6 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad={1.68*0.29} as={1.68*0.29} pd={2*1.68+0.58} ps={2*1.68+0.58} $ as xsteerp6
xunit6 drain6 iunit vss vss sky130_fd_pr__nfet_01v8 w={wunit} l={lunit} m=64 mult=64 ad={wunit*0.29} as={wunit*0.29} pd={2*wunit+0.58} ps={2*wunit+0.58} $ as xunit0

* bit 7
xpassn7 sample7 ckb code7 vss sky130_fd_pr__nfet_01v8 w={wlatn} l=0.15 ad={wlatn*0.29} as={wlatn*0.29} pd={2*wlatn+0.58} ps={2*wlatn+0.58} $ as xpassn0
xpassp7 sample7 ck code7 vdd sky130_fd_pr__pfet_01v8 w={wlatn} l=0.15 ad={wlatn*0.29} as={wlatn*0.29} pd={2*wlatn+0.58} ps={2*wlatn+0.58} $ as xpassn0
xinvn7 inverse7 sample7 vss vss sky130_fd_pr__nfet_01v8 w={2*wlatn} l=0.15 ad={2*wlatn*0.29} as={2*wlatn*0.29} pd={2*2*wlatn+0.58} ps={2*2*wlatn+0.58} $ 2 times xinvn0 for the 3.36 um steering gates
xinvp7 inverse7 sample7 vdd vdd sky130_fd_pr__pfet_01v8 w={2*wlatp} l=0.15 ad={2*wlatp*0.29} as={2*wlatp*0.29} pd={2*2*wlatp+0.58} ps={2*2*wlatp+0.58} $ as xinvn7
xbufn7 bit7 inverse7 vss vss sky130_fd_pr__nfet_01v8 w={2*wlatn} l=0.15 ad={2*wlatn*0.29} as={2*wlatn*0.29} pd={2*2*wlatn+0.58} ps={2*2*wlatn+0.58} $ as xinvn7
xbufp7 bit7 inverse7 vdd vdd sky130_fd_pr__pfet_01v8 w={2*wlatp} l=0.15 ad={2*wlatp*0.29} as={2*wlatp*0.29} pd={2*2*wlatp+0.58} ps={2*2*wlatp+0.58} $ as xinvn7
xholdn7 sample7 inverse7 holdn7 vss sky130_fd_pr__nfet_01v8 w={wweak} l=0.15 ad={wweak*0.29} as={wweak*0.29} pd={2*wweak+0.58} ps={2*wweak+0.58} $ as xholdn0
xholdnc7 holdn7 ck vss vss sky130_fd_pr__nfet_01v8 w={wweak} l=0.15 ad={wweak*0.29} as={wweak*0.29} pd={2*wweak+0.58} ps={2*wweak+0.58} $ as xholdn0
xholdp7 sample7 inverse7 holdp7 vdd sky130_fd_pr__pfet_01v8 w={wweak} l=0.15 ad={wweak*0.29} as={wweak*0.29} pd={2*wweak+0.58} ps={2*wweak+0.58} $ as xholdn0
xholdpc7 holdp7 ckb vdd vdd sky130_fd_pr__pfet_01v8 w={wweak} l=0.15 ad={wweak*0.29} as={wweak*0.29} pd={2*wweak+0.58} ps={2*wweak+0.58} $ as xholdn0
xsteerp7 idacp bit7 drain7 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad={3.36*0.29} as={3.36*0.29} pd={2*3.36+0.58} ps={2*3.36+0.58} $ 8 times xsteerp4
xsteern7 idacn inverse7 drain7 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad={3.36*0.29} as={3.36*0.29} pd={2*3.36+0.58} ps={2*3.36+0.58} $ as xsteerp7
xunit7 drain7 iunit vss vss sky130_fd_pr__nfet_01v8 w={wunit} l={lunit} m=128 mult=128 ad={wunit*0.29} as={wunit*0.29} pd={2*wunit+0.58} ps={2*wunit+0.58} $ as xunit0

* bit 8, sign inverted
xpassn8 sample8 ckb code8 vss sky130_fd_pr__nfet_01v8 w={wlatn} l=0.15 ad={wlatn*0.29} as={wlatn*0.29} pd={2*wlatn+0.58} ps={2*wlatn+0.58} $ as xpassn0
xpassp8 sample8 ck code8 vdd sky130_fd_pr__pfet_01v8 w={wlatn} l=0.15 ad={wlatn*0.29} as={wlatn*0.29} pd={2*wlatn+0.58} ps={2*wlatn+0.58} $ as xpassn0
xinvn8 inverse8 sample8 vss vss sky130_fd_pr__nfet_01v8 w={4*wlatn} l=0.15 ad={4*wlatn*0.29} as={4*wlatn*0.29} pd={2*4*wlatn+0.58} ps={2*4*wlatn+0.58} $ 4 times xinvn0 for the 6.72 um steering gates
xinvp8 inverse8 sample8 vdd vdd sky130_fd_pr__pfet_01v8 w={4*wlatp} l=0.15 ad={4*wlatp*0.29} as={4*wlatp*0.29} pd={2*4*wlatp+0.58} ps={2*4*wlatp+0.58} $ as xinvn8
xbufn8 bit8 inverse8 vss vss sky130_fd_pr__nfet_01v8 w={4*wlatn} l=0.15 ad={4*wlatn*0.29} as={4*wlatn*0.29} pd={2*4*wlatn+0.58} ps={2*4*wlatn+0.58} $ as xinvn8
xbufp8 bit8 inverse8 vdd vdd sky130_fd_pr__pfet_01v8 w={4*wlatp} l=0.15 ad={4*wlatp*0.29} as={4*wlatp*0.29} pd={2*4*wlatp+0.58} ps={2*4*wlatp+0.58} $ as xinvn8
xholdn8 sample8 inverse8 holdn8 vss sky130_fd_pr__nfet_01v8 w={wweak} l=0.15 ad={wweak*0.29} as={wweak*0.29} pd={2*wweak+0.58} ps={2*wweak+0.58} $ as xholdn0
xholdnc8 holdn8 ck vss vss sky130_fd_pr__nfet_01v8 w={wweak} l=0.15 ad={wweak*0.29} as={wweak*0.29} pd={2*wweak+0.58} ps={2*wweak+0.58} $ as xholdn0
xholdp8 sample8 inverse8 holdp8 vdd sky130_fd_pr__pfet_01v8 w={wweak} l=0.15 ad={wweak*0.29} as={wweak*0.29} pd={2*wweak+0.58} ps={2*wweak+0.58} $ as xholdn0
xholdpc8 holdp8 ckb vdd vdd sky130_fd_pr__pfet_01v8 w={wweak} l=0.15 ad={wweak*0.29} as={wweak*0.29} pd={2*wweak+0.58} ps={2*wweak+0.58} $ as xholdn0
xsteerp8 idacp inverse8 drain8 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad={6.72*0.29} as={6.72*0.29} pd={2*6.72+0.58} ps={2*6.72+0.58} $ 16 times xsteerp4
xsteern8 idacn bit8 drain8 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad={6.72*0.29} as={6.72*0.29} pd={2*6.72+0.58} ps={2*6.72+0.58} $ as xsteerp8
xunit8 drain8 iunit vss vss sky130_fd_pr__nfet_01v8 w={wunit} l={lunit} m=256 mult=256 ad={wunit*0.29} as={wunit*0.29} pd={2*wunit+0.58} ps={2*wunit+0.58} $ as xunit0

cw_idacp idacp vss 5f $ estimated wire load
cw_idacn idacn vss 5f $ estimated wire load
.ends tdac
