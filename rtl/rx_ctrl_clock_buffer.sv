module rx_ctrl_clock_buffer (
  input  logic clk_i,
  output logic clk_o
);

  // The word clock is declared as a generated clock on this cell's output, with clk250 as its
  // master, because the flow's tree builder stops on a generated clock at a register's own output.
  // Synthesis defines SKY130_CELLS and keeps the cell; simulation and lint see a wire.
`ifdef SKY130_CELLS
  (* keep *)
  sky130_fd_sc_hd__clkbuf_4 u_cell (
    .A (clk_i),
    .X (clk_o)
  );
`else
  assign clk_o = clk_i;
`endif

endmodule : rx_ctrl_clock_buffer
