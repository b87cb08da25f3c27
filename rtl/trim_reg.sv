`timescale 1ns / 1ps

module trim_reg (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       wr_en,
  input  logic [4:0] wr_data,
  output logic [3:0] trim,
  output logic       lp
);

  // code 8 leaves both load tails equal, the untrimmed state
  localparam logic [3:0] RESET_CODE = 4'b1000;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      {lp, trim} <= {1'b0, RESET_CODE};
    else if (wr_en)
      {lp, trim} <= wr_data;
  end

endmodule
