`timescale 1ns / 1ps

module flexsteer_register_reset_tb;

  localparam real PERIOD = 10.0;

  logic       clock = 1'b0;
  logic       reset_n;
  logic [9:0] data;
  logic [9:0] q;
  logic [9:0] qn;

  int samples = 0;
  int unknowns = 0;

  flexsteer_register dut (.CLK(clock), .RST_N(reset_n), .D(data), .Q(q), .QN(qn));

  always #(PERIOD / 2) clock = ~clock;

  task automatic count(string label);
    samples++;
    for (int bit_index = 0; bit_index < 10; bit_index++) begin
      if ($isunknown(q[bit_index])) begin
        unknowns++;
        $display("unknown Q%0d %s at %0t", bit_index, label, $time);
      end
      if ($isunknown(qn[bit_index])) begin
        unknowns++;
        $display("unknown QN%0d %s at %0t", bit_index, label, $time);
      end
    end
  endtask

  // power-up with reset and data unknown and the clock running, then reset alone
  initial begin
    #(PERIOD * 2.3);
    reset_n = 1'b0;
    #2.0;
    count("after reset asserted");

    repeat (2) @(posedge clock);
    #2.0;
    count("after clock edges in reset");

    @(negedge clock);
    reset_n = 1'b1;
    #2.0;
    count("after reset released");

    $display("samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
