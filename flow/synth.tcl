yosys -import

set liberty $::env(LIBERTY)
set out $::env(OUT)
set flow $::env(FLOW_HOME)
set dont_use {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*}

# the flow's synth step on sky130hd, with its Kogge-Stone carry map and ABC speed script, and the
# two settings of flow/config.mk: synth runs without its own ABC pass, which turns every sum back
# into a ripple chain before the speed script sees it, and no sum is mapped to full-adder cells,
# whose carry takes about 0.9 ns a bit at ss
read_liberty -lib $liberty
read_slang -D SKY130_CELLS {*}$::env(RTL_FILES) --top rx_ctrl
synth -top rx_ctrl -flatten -noabc -extra-map $flow/platforms/common/lcu_kogge_stone.v
opt -purge
dfflibmap -liberty $liberty {*}$dont_use
opt
setundef -zero
abc -script $flow/scripts/abc_speed.script -D $::env(PERIOD_PS) -constr [file dirname [info script]]/abc.constr \
  -liberty $liberty {*}$dont_use
splitnets
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean
autoname t:sky130_fd_sc_hd__df*
check -assert
tee -q -o $out/stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/rx_ctrl.v
