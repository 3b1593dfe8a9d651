yosys -import

set liberty $::env(LIBERTY)
set out $::env(OUT)

read_liberty -lib $liberty
read_slang -D SKY130_CELLS {*}$::env(RTL_FILES) --top rx_ctrl
synth -top rx_ctrl -flatten
dfflibmap -liberty $liberty
abc -D $::env(PERIOD_PS) -constr [file dirname [info script]]/abc.constr -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean
autoname t:sky130_fd_sc_hd__df*
check -assert
tee -q -o $out/stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/rx_ctrl.v
