`timescale 1ns / 1ps

module flexsteer_register_tb;

  localparam real PERIOD = 10.0;
  localparam int RANDOM_CODES = 400;

  logic       clock = 1'b0;
  logic       reset_n = 1'b0;
  logic [9:0] data = '0;
  logic [9:0] q;
  logic [9:0] qn;

  logic [9:0] expected = '0;
  int         checks = 0;
  int         failures = 0;
  int         seed = 32'h5eed_0a17;

  flexsteer_register dut (.CLK(clock), .RST_N(reset_n), .D(data), .Q(q), .QN(qn));

  always #(PERIOD / 2) clock = ~clock;

  // model
  always @(posedge clock or negedge reset_n)
    if (!reset_n)
      expected <= '0;
    else
      expected <= data;

  task automatic compare(string label);
    checks++;
    if (q !== expected || qn !== ~expected) begin
      failures++;
      if (failures <= 20)
        $display("mismatch %s at %0t: code %0d, Q %b, QN %b, expected Q %b", label, $time, data, q, qn, expected);
    end
  endtask

  // data changes on the falling edge and outputs are read just before it,
  // so the cell's unit delays have long settled
  task automatic apply(logic [9:0] code, string label);
    @(negedge clock);
    data = code;
    @(posedge clock);
    #(PERIOD / 4);
    compare(label);
  endtask

  initial begin
    // reset at start
    #(PERIOD * 1.3);
    compare("reset");
    reset_n = 1'b1;

    // directed codes
    apply(10'd0, "zero");
    apply(10'd1023, "full scale");
    apply(10'd511, "below midscale");
    apply(10'd512, "midscale");
    apply(10'd511, "below midscale");
    apply(10'h155, "alternate");
    apply(10'h2aa, "alternate");
    apply(10'd0, "zero");

    // every bit both ways, alone and against the others
    for (int bit_index = 0; bit_index < 10; bit_index++) begin
      apply(10'd1 << bit_index, "walking one");
      apply(10'd0, "walking one back");
      apply(~(10'd1 << bit_index), "walking zero");
      apply(10'd1023, "walking zero back");
    end

    // pseudo-random codes, fixed seed
    for (int count = 0; count < RANDOM_CODES; count++) begin
      apply($random(seed), "random");

      // asynchronous reset in mid-stream, between clock edges
      if (count == RANDOM_CODES / 2) begin
        #(PERIOD / 8);
        reset_n = 1'b0;
        #2.0;
        compare("reset asserted");
        @(negedge clock);
        data = 10'h3ff;
        @(posedge clock);
        #(PERIOD / 4);
        compare("clock in reset");
        @(negedge clock);
        reset_n = 1'b1;
        #2.0;
        compare("reset released");
      end
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
