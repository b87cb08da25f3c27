`timescale 1ps / 1fs

// sine at freq_hz into the model, one row a model step in ngspice's wrdata layout
// run with +amplitude=VOLTS +code=N +file=NAME
module sine_tb;
    parameter real freq_hz = 433e6;
    parameter real stop_s = 30e-9;

    localparam real pi = 3.141592653589793;
    localparam real step_ps = $rtoi(1.0e15 / (64.0 * freq_hz) + 0.5) / 1000.0;

    real amplitude;
    int code;
    string name;
    real in = 0.0;
    real outp, outn;
    logic [3:0] trim;
    integer file;

    balun_model #(
`include "balun_parameters.svh"
    ) dut (
        .in(in),
        .trim(trim),
        .outp(outp),
        .outn(outn)
    );

    always #1 in = amplitude * $sin(2.0 * pi * freq_hz * $realtime * 1.0e-12);

    // rows 1 fs after each model step, so that they hold its new outputs
    initial begin
        if (!$value$plusargs("amplitude=%g", amplitude) || !$value$plusargs("code=%d", code)
                || !$value$plusargs("file=%s", name)) begin
            $display("sine_tb: error: +amplitude, +code and +file are needed");
            $fatal(1);
        end
        trim = code[3:0];
        file = $fopen(name, "w");
        $fwrite(file, " time v(in) v(outp) v(outn)\n");
        #0.001;
        while ($realtime + step_ps <= stop_s * 1.0e12 + 0.5) begin
            #(step_ps);
            $fwrite(file, " %.12e %.12e %.12e %.12e\n", $realtime * 1.0e-12,
                    amplitude * $sin(2.0 * pi * freq_hz * $realtime * 1.0e-12), outp, outn);
        end
        $fclose(file);
        $finish;
    end
endmodule
