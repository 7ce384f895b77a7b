module flexsteer_register (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic [9:0] D,
  output logic [9:0] Q,
  output logic [9:0] QN
);

  // the drivers were balanced on Q and Q_N of one dfrbp_1, so each bit keeps
  // that cell; a flop with an inverter for QN would delay QN by the inverter
  for (genvar bit_index = 0; bit_index < 10; bit_index++) begin : data
    sky130_fd_sc_hd__dfrbp_1 flop (
      .CLK    (CLK),
      .D      (D[bit_index]),
      .RESET_B(RST_N),
      .Q      (Q[bit_index]),
      .Q_N    (QN[bit_index])
    );
  end

endmodule
