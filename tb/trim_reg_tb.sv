`timescale 1ps / 1fs

module trim_reg_tb;

  localparam real pi = 3.141592653589793;
  localparam real freq_hz = 433e6;
  localparam real input_peak = 5e-3;
  localparam time clock_half = 10000;
  localparam time settle = 25000;

  // trim bits of each code
  function automatic logic [3:0] code_bits(input int code);
    case (code)
      0: return 4'b0000;   1: return 4'b0001;   2: return 4'b0010;   3: return 4'b0011;
      4: return 4'b0100;   5: return 4'b0101;   6: return 4'b0110;   7: return 4'b0111;
      8: return 4'b1000;   9: return 4'b1001;  10: return 4'b1010;  11: return 4'b1011;
      12: return 4'b1100; 13: return 4'b1101;  14: return 4'b1110;  15: return 4'b1111;
      default: return 4'bxxxx;
    endcase
  endfunction

  // imbalance of each code in dB, from the trim bench at tt on the extracted core (extracted corner run)
  function automatic real code_imbalance_db(input int code);
    case (code)
      0: return 1.542;    1: return 1.329;    2: return 1.124;    3: return 0.921;
      4: return 0.722;    5: return 0.533;    6: return 0.350;    7: return 0.170;
      8: return -0.011;   9: return -0.180;  10: return -0.342;  11: return -0.504;
      12: return -0.663; 13: return -0.816;  14: return -0.963;  15: return -1.109;
      default: return 0.0 / 0.0;
    endcase
  endfunction

  // half a trim step
  localparam real tolerance_db = 0.09;

  logic       clk;
  logic       rst_n;
  logic       wr_en;
  logic [4:0] wr_data;
  logic [3:0] trim;
  logic       lp;
  real        vin, outp, outn;

  int failures = 0;

  // the register's state as the last completed write left it
  int   held_code;
  logic held_lp;

  trim_reg dut (.clk, .rst_n, .wr_en, .wr_data, .trim, .lp);

  // The logic bench runs at no analog corner, so every parameter is fixed here. The values are the
  // model's own defaults, its tt figures.
  balun_model #(
    .freq_hz(433e6),
    .vlim(0.147586),
    .gm1_p_re(0.00404887), .gm1_p_im(-0.000478086), .gm1_n_re(0.00406503), .gm1_n_im(-0.000433189),
    .y3_p_re(0.00339761), .y3_p_im(-0.000107911), .y3_n_re(0.00339715), .y3_n_im(-0.00010831),
    .yo_p_re(0.000156028), .yo_p_im(0.000130688), .yo_n_re(0.000156031), .yo_n_im(0.00013069),
    .g_mix(0.000476983), .c_mix(1.18226e-13),
    .c_wire_p(6.90884e-14), .c_wire_n(6.90419e-14),
    .y_share(0.000242354),
    .y3_exponent(0.862547),
    .i_tail_0(0.000313811), .i_tail_1(0.000323074), .i_tail_2(0.000332337), .i_tail_3(0.000341599),
    .i_tail_4(0.000350862), .i_tail_5(0.000360125), .i_tail_6(0.000369388), .i_tail_7(0.00037865),
    .i_tail_8(0.000387913), .i_tail_9(0.000397176), .i_tail_10(0.000406439), .i_tail_11(0.000415701),
    .i_tail_12(0.000424964), .i_tail_13(0.000434226), .i_tail_14(0.000443489), .i_tail_15(0.000452752)
  ) model (.in(vin), .trim(trim), .outp(outp), .outn(outn));

  tone_meter #(.freq_hz(freq_hz)) meter (.a(outp), .b(outn));

  // stimulus
  always #(clock_half) clk = ~clk;

  always #1 vin = input_peak * $sin(2.0 * pi * freq_hz * $realtime * 1.0e-12);

  // checks
  task automatic check_bits(input string step, input int code, input logic lp_value);
    if (trim !== code_bits(code) || lp !== lp_value) begin
      failures++;
      $display("FAIL %s: trim = %b, lp = %b, expected trim = %b, lp = %b",
               step, trim, lp, code_bits(code), lp_value);
    end
  endtask

  task automatic check(input string step, input int code, input logic lp_value);
    real amplitude_p, amplitude_n, imbalance_db, error_db;

    check_bits(step, code, lp_value);

    #(settle) meter.measure(amplitude_p, amplitude_n);
    imbalance_db = 20.0 * $log10(amplitude_p / amplitude_n);
    error_db = imbalance_db - code_imbalance_db(code);
    // a NaN from an unknown code fails here too
    if (!(error_db <= tolerance_db && error_db >= -tolerance_db)) begin
      failures++;
      $display("FAIL %s: imbalance %.3f dB, expected %.3f dB", step, imbalance_db, code_imbalance_db(code));
    end else
      $display("ok   %s: trim = %b, lp = %b, imbalance %.3f dB, expected %.3f dB",
               step, trim, lp, imbalance_db, code_imbalance_db(code));
  endtask

  // The strobe and the data change a quarter period after a rising edge and are held over the
  // falling edge, so a register that captures on the falling edge shows before the rising one.
  task automatic write(input int code, input logic lp_value);
    string label;

    label = $sformatf("code %0d, lp %0d", code, lp_value);
    @(posedge clk);
    #(clock_half / 2);
    wr_data = {lp_value, code_bits(code)};
    wr_en = 1'b1;

    @(negedge clk);
    #1 check_bits({"falling edge of a write of ", label}, held_code, held_lp);
    @(posedge clk);
    #1 check_bits({"rising edge of a write of ", label}, code, lp_value);
    held_code = code;
    held_lp = lp_value;

    #(clock_half / 2);
    wr_en = 1'b0;
    wr_data = 5'b00000;
  endtask

  initial begin
    clk = 1'b0;
    wr_en = 1'b0;
    wr_data = 5'b00000;
    held_code = 8;
    held_lp = 1'b0;

    // asserted from 1, so that a two-state simulator sees the reset edge too
    rst_n = 1'b1;
    #(clock_half / 4) rst_n = 1'b0;
    #(2 * clock_half) rst_n = 1'b1;
    check("after reset", 8, 1'b0);

    // every code with lp low and high, so that lp changes on every write
    for (int code = 0; code < 16; code++)
      for (int lp_value = 0; lp_value < 2; lp_value++) begin
        write(code, lp_value[0]);
        check($sformatf("after writing code %0d, lp %0d", code, lp_value), code, lp_value[0]);
      end

    // asynchronous reset within the high phase of the clock, from code 15 and lp high
    @(posedge clk);
    #(clock_half / 4) rst_n = 1'b0;
    #(clock_half / 2) rst_n = 1'b1;
    check("after a reset from code 15, lp 1", 8, 1'b0);

    // data on the bus over both edges without the strobe
    @(posedge clk);
    #(clock_half / 2) wr_data = 5'b10011;
    repeat (3) @(posedge clk);
    #(clock_half / 2) wr_data = 5'b00000;
    check("after data with wr_en low", 8, 1'b0);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
