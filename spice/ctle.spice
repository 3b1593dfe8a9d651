.subckt ctle inp inn outp outn code0 code1 code2 code3 short_en vtt ibias vdd vss
+ wload=1.41 lload=6.92 wpair=120 lpair=0.15 fingerspair=24
+ wtail=304 ltail=0.35 fingerstail=40 wdiode=32 fingersdiode=4 wmute=40 fingersmute=8 wbleed=2.4
+ wcap=10 lcap=10 wneutral=4.5 wswitch=3 wlogicn=0.5 wlogicp=1 wdrivern=4 wdriverp=8

* loads and degeneration
xloadp vdd outp vss sky130_fd_pr__res_high_po w={wload} l={lload} m=4 mult=4 $ four 1875 ohm units, 469 ohm: drops 0.38 vdd at the tail current
xloadn vdd outn vss sky130_fd_pr__res_high_po w={wload} l={lload} m=4 mult=4 $ as xloadp
xdegeneration sourcep sourcen vss sky130_fd_pr__res_high_po w={wload} l={lload} m=2 mult=2 $ two units, 938 ohm: dc gain -1.3 dB and 1 + gm Rs/2 near 10
cw_outp outp vss 10f $ estimated wire load
cw_outn outn vss 10f $ estimated wire load
cw_sourcep sourcep vss 10f $ estimated wire load
cw_sourcen sourcen vss 10f $ estimated wire load

* input pair
xinp outn inp sourcep vss sky130_fd_pr__nfet_01v8 w={wpair} l={lpair} nf={fingerspair} ad={wpair*0.145} as={wpair*0.29*(fingerspair+2)/(2*fingerspair)} pd={wpair+0.29*fingerspair} ps={(fingerspair/2+1)*(2*wpair/fingerspair+0.58)} $ gm/ID 14 at L 0.15, nfet_01v8 tt table: 10.8 uA/um, wide for a low vgs so the tails keep 60 mV at ss on the low outer level
xinn outp inn sourcen vss sky130_fd_pr__nfet_01v8 w={wpair} l={lpair} nf={fingerspair} ad={wpair*0.145} as={wpair*0.29*(fingerspair+2)/(2*fingerspair)} pd={wpair+0.29*fingerspair} ps={(fingerspair/2+1)*(2*wpair/fingerspair+0.58)} $ as xinp

* split tails
xtailp sourcep ibias vss vss sky130_fd_pr__nfet_01v8 w={wtail} l={ltail} nf={fingerstail} ad={wtail*0.145} as={wtail*0.29*(fingerstail+2)/(2*fingerstail)} pd={wtail+0.29*fingerstail} ps={(fingerstail/2+1)*(2*wtail/fingerstail+0.58)} $ gm/ID 14.5 at L 0.35 and Vds 0.3, nfet_01v8 tt table: 4.5 uA/um, vdsat 0.11 V
xtailn sourcen ibias vss vss sky130_fd_pr__nfet_01v8 w={wtail} l={ltail} nf={fingerstail} ad={wtail*0.145} as={wtail*0.29*(fingerstail+2)/(2*fingerstail)} pd={wtail+0.29*fingerstail} ps={(fingerstail/2+1)*(2*wtail/fingerstail+0.58)} $ as xtailp
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w={wdiode} l={ltail} nf={fingersdiode} ad={wdiode*0.145} as={wdiode*0.29*(fingersdiode+2)/(2*fingersdiode)} pd={wdiode+0.29*fingersdiode} ps={(fingersdiode/2+1)*(2*wdiode/fingersdiode+0.58)} $ tail density, 9.5 times narrower than xtailp: 1.46 mA a side from 165 uA

* feedthrough cancellation
xneutralp inp outp sky130_fd_pr__cap_mim_m3_1 w={wneutral} l={wneutral} $ 43 fF matches the input pair overlap that reaches the outputs through the conducting mute pair: mute residual -31.5 dB at 1 GHz against -19 dB without
xneutraln inn outn sky130_fd_pr__cap_mim_m3_1 w={wneutral} l={wneutral} $ as xneutralp

* mute pair
* driven to vdd it takes both tails from the input pair, and the bleed devices shed the 8% the tails gain at the higher source voltage
xmutep outn mute sourcep vss sky130_fd_pr__nfet_01v8 w={wmute} l={lpair} nf={fingersmute} ad={wmute*0.145} as={wmute*0.29*(fingersmute+2)/(2*fingersmute)} pd={wmute+0.29*fingersmute} ps={(fingersmute/2+1)*(2*wmute/fingersmute+0.58)} $ gm/ID 9 at L 0.15, nfet_01v8 tt table: 35 uA/um, narrow to keep its drains and gates off the outputs and sources
xmuten outp mute sourcen vss sky130_fd_pr__nfet_01v8 w={wmute} l={lpair} nf={fingersmute} ad={wmute*0.145} as={wmute*0.29*(fingersmute+2)/(2*fingersmute)} pd={wmute+0.29*fingersmute} ps={(fingersmute/2+1)*(2*wmute/fingersmute+0.58)} $ as xmutep
xbleedp vdd mute sourcep vss sky130_fd_pr__nfet_01v8 w={wbleed} l={lpair} ad={wbleed*0.29} as={wbleed*0.29} pd={2*wbleed+0.58} ps={2*wbleed+0.58} $ 6% of xmutep: muted output common mode within 5 mV of live at every corner
xbleedn vdd mute sourcen vss sky130_fd_pr__nfet_01v8 w={wbleed} l={lpair} ad={wbleed*0.29} as={wbleed*0.29} pd={2*wbleed+0.58} ps={2*wbleed+0.58} $ as xbleedp

* mute driver
xshortinvn short_b short_en vss vss sky130_fd_pr__nfet_01v8 w={wlogicn} l=0.15 ad={wlogicn*0.29} as={wlogicn*0.29} pd={2*wlogicn+0.58} ps={2*wlogicn+0.58} $ as xcode0invn
xshortinvp short_b short_en vdd vdd sky130_fd_pr__pfet_01v8 w={wlogicp} l=0.15 ad={wlogicp*0.29} as={wlogicp*0.29} pd={2*wlogicp+0.58} ps={2*wlogicp+0.58} $ as xcode0invp
xmutedriven mute short_b vss vss sky130_fd_pr__nfet_01v8 w={wdrivern} l=0.15 ad={wdrivern*0.29} as={wdrivern*0.29} pd={2*wdrivern+0.58} ps={2*wdrivern+0.58} $ drives the 100 fF of mute and bleed gates
xmutedrivep mute short_b vdd vdd sky130_fd_pr__pfet_01v8 w={wdriverp} l=0.15 ad={wdriverp*0.29} as={wdriverp*0.29} pd={2*wdriverp+0.58} ps={2*wdriverp+0.58} $ twice the nfet

* code buffers
xcode0invn code0_b code0 vss vss sky130_fd_pr__nfet_01v8 w={wlogicn} l=0.15 ad={wlogicn*0.29} as={wlogicn*0.29} pd={2*wlogicn+0.58} ps={2*wlogicn+0.58} $ minimum inverter for a static level
xcode0invp code0_b code0 vdd vdd sky130_fd_pr__pfet_01v8 w={wlogicp} l=0.15 ad={wlogicp*0.29} as={wlogicp*0.29} pd={2*wlogicp+0.58} ps={2*wlogicp+0.58} $ twice the nfet
xcode0bufn boost0 code0_b vss vss sky130_fd_pr__nfet_01v8 w={wlogicn} l=0.15 ad={wlogicn*0.29} as={wlogicn*0.29} pd={2*wlogicn+0.58} ps={2*wlogicn+0.58} $ as xcode0invn
xcode0bufp boost0 code0_b vdd vdd sky130_fd_pr__pfet_01v8 w={wlogicp} l=0.15 ad={wlogicp*0.29} as={wlogicp*0.29} pd={2*wlogicp+0.58} ps={2*wlogicp+0.58} $ as xcode0invp
xcode1invn code1_b code1 vss vss sky130_fd_pr__nfet_01v8 w={wlogicn} l=0.15 ad={wlogicn*0.29} as={wlogicn*0.29} pd={2*wlogicn+0.58} ps={2*wlogicn+0.58} $ as xcode0invn
xcode1invp code1_b code1 vdd vdd sky130_fd_pr__pfet_01v8 w={wlogicp} l=0.15 ad={wlogicp*0.29} as={wlogicp*0.29} pd={2*wlogicp+0.58} ps={2*wlogicp+0.58} $ as xcode0invp
xcode1bufn boost1 code1_b vss vss sky130_fd_pr__nfet_01v8 w={wlogicn} l=0.15 ad={wlogicn*0.29} as={wlogicn*0.29} pd={2*wlogicn+0.58} ps={2*wlogicn+0.58} $ as xcode0invn
xcode1bufp boost1 code1_b vdd vdd sky130_fd_pr__pfet_01v8 w={wlogicp} l=0.15 ad={wlogicp*0.29} as={wlogicp*0.29} pd={2*wlogicp+0.58} ps={2*wlogicp+0.58} $ as xcode0invp
xcode2invn code2_b code2 vss vss sky130_fd_pr__nfet_01v8 w={wlogicn} l=0.15 ad={wlogicn*0.29} as={wlogicn*0.29} pd={2*wlogicn+0.58} ps={2*wlogicn+0.58} $ as xcode0invn
xcode2invp code2_b code2 vdd vdd sky130_fd_pr__pfet_01v8 w={wlogicp} l=0.15 ad={wlogicp*0.29} as={wlogicp*0.29} pd={2*wlogicp+0.58} ps={2*wlogicp+0.58} $ as xcode0invp
xcode2bufn boost2 code2_b vss vss sky130_fd_pr__nfet_01v8 w={wlogicn} l=0.15 ad={wlogicn*0.29} as={wlogicn*0.29} pd={2*wlogicn+0.58} ps={2*wlogicn+0.58} $ as xcode0invn
xcode2bufp boost2 code2_b vdd vdd sky130_fd_pr__pfet_01v8 w={wlogicp} l=0.15 ad={wlogicp*0.29} as={wlogicp*0.29} pd={2*wlogicp+0.58} ps={2*wlogicp+0.58} $ as xcode0invp
xcode3invn code3_b code3 vss vss sky130_fd_pr__nfet_01v8 w={wlogicn} l=0.15 ad={wlogicn*0.29} as={wlogicn*0.29} pd={2*wlogicn+0.58} ps={2*wlogicn+0.58} $ as xcode0invn
xcode3invp code3_b code3 vdd vdd sky130_fd_pr__pfet_01v8 w={wlogicp} l=0.15 ad={wlogicp*0.29} as={wlogicp*0.29} pd={2*wlogicp+0.58} ps={2*wlogicp+0.58} $ as xcode0invp
xcode3bufn boost3 code3_b vss vss sky130_fd_pr__nfet_01v8 w={wlogicn} l=0.15 ad={wlogicn*0.29} as={wlogicn*0.29} pd={2*wlogicn+0.58} ps={2*wlogicn+0.58} $ as xcode0invn
xcode3bufp boost3 code3_b vdd vdd sky130_fd_pr__pfet_01v8 w={wlogicp} l=0.15 ad={wlogicp*0.29} as={wlogicp*0.29} pd={2*wlogicp+0.58} ps={2*wlogicp+0.58} $ as xcode0invp

* boost capacitor bank
* each bit is two plates of twice its share split by its switch, so an open switch leaves only its junctions on the sources
* the plate nodes have no dc path but those junctions, which hold them at vss
xbank0p sourcep bank0p sky130_fd_pr__cap_mim_m3_1 w={wcap} l={lcap} m=1 mult=1 $ unit plate, 206 fF: code 15 gives 11.2 dB of boost at ff and 12.2 dB at ss
xswitch0 bank0p boost0 bank0n vss sky130_fd_pr__nfet_01v8 w={wswitch} l=0.15 ad={wswitch*0.29} as={wswitch*0.29} pd={2*wswitch+0.58} ps={2*wswitch+0.58} $ 260 ohm at tt, 17% of the 1.55 kohm of its plate pair at 1 GHz: wider costs more code 0 boost than it gives at code 15
xbank0n sourcen bank0n sky130_fd_pr__cap_mim_m3_1 w={wcap} l={lcap} m=1 mult=1 $ unit plate
xbank1p sourcep bank1p sky130_fd_pr__cap_mim_m3_1 w={wcap} l={lcap} m=2 mult=2 $ two unit plates
xswitch1 bank1p boost1 bank1n vss sky130_fd_pr__nfet_01v8 w={2*wswitch} l=0.15 ad={2*wswitch*0.29} as={2*wswitch*0.29} pd={4*wswitch+0.58} ps={4*wswitch+0.58} $ scaled with its plates
xbank1n sourcen bank1n sky130_fd_pr__cap_mim_m3_1 w={wcap} l={lcap} m=2 mult=2 $ two unit plates
xbank2p sourcep bank2p sky130_fd_pr__cap_mim_m3_1 w={wcap} l={lcap} m=4 mult=4 $ four unit plates
xswitch2 bank2p boost2 bank2n vss sky130_fd_pr__nfet_01v8 w={4*wswitch} l=0.15 nf=2 ad={4*wswitch*0.145} as={4*wswitch*0.29} pd={4*wswitch+0.58} ps={8*wswitch+1.16} $ scaled with its plates
xbank2n sourcen bank2n sky130_fd_pr__cap_mim_m3_1 w={wcap} l={lcap} m=4 mult=4 $ four unit plates
xbank3p sourcep bank3p sky130_fd_pr__cap_mim_m3_1 w={wcap} l={lcap} m=8 mult=8 $ eight unit plates
xswitch3 bank3p boost3 bank3n vss sky130_fd_pr__nfet_01v8 w={8*wswitch} l=0.15 nf=4 ad={8*wswitch*0.145} as={8*wswitch*0.29*0.75} pd={8*wswitch+1.16} ps={3*(4*wswitch+0.58)} $ scaled with its plates
xbank3n sourcen bank3n sky130_fd_pr__cap_mim_m3_1 w={wcap} l={lcap} m=8 mult=8 $ eight unit plates
.ends ctle
