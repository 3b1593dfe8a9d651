rx_ctrl_pkg.sv
rx_ctrl_search.sv
rx_ctrl_level.sv
rx_ctrl_transfer.sv
rx_ctrl_thresholds.sv
rx_ctrl_seq.sv
rx_ctrl_deser.sv
rx_ctrl_prbs.sv
rx_ctrl_regs.sv
rx_ctrl_tdac.sv
rx_ctrl_clock_buffer.sv
rx_ctrl.sv
