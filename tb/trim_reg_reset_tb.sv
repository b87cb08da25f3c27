`timescale 1ns / 1ps

module trim_reg_reset_tb;

  logic       clk;
  logic       rst_n;
  logic       wr_en;
  logic [4:0] wr_data;
  logic [3:0] trim;
  logic       lp;

  int unknowns = 0;

  trim_reg dut (.clk, .rst_n, .wr_en, .wr_data, .trim, .lp);

  always #10 clk = ~clk;

  // x and z both count: an output bit must be a driven 0 or 1
  task automatic sample(input string when);
    logic [4:0] outputs;

    outputs = {lp, trim};
    for (int bit_index = 0; bit_index < 5; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
        unknowns++;
        if (bit_index == 4)
          $display("unknown: lp = %b %s", outputs[bit_index], when);
        else
          $display("unknown: trim[%0d] = %b %s", bit_index, outputs[bit_index], when);
      end
  endtask

  initial begin
    // bus inputs start unknown, as they may before the bus master leaves its own reset
    clk = 1'b0;
    wr_en = 1'bx;
    wr_data = 5'bxxxxx;

    // asserted from 1, so that a two-state simulator sees the reset edge too
    rst_n = 1'b1;
    #2 rst_n = 1'b0;

    // asynchronous: outputs must be known before the first clock edge
    #3 sample("during reset, before any clock edge");
    @(posedge clk) #1 sample("during reset, after a clock edge");

    wr_en = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    #1 sample("just after reset is released");
    repeat (3) @(posedge clk);
    #1 sample("three idle clocks after reset");

    // reset again in the middle of a clock period, clock running, from lp high
    wr_en = 1'b1;
    wr_data = 5'b10101;
    @(posedge clk) #3 wr_en = 1'b0;
    rst_n = 1'b0;
    #1 sample("after a reset between clock edges");
    #4 rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #1 sample("two idle clocks after the second reset");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
