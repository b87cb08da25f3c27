`timescale 1ps / 1fs

// two tones of equal amplitude into the model at code 8, one row a model step
// run with +amplitude=VOLTS +f1=HZ +f2=HZ +stop=SECONDS +file=NAME
module two_tone_tb;
    parameter real freq_hz = 433e6;

    localparam real pi = 3.141592653589793;
    localparam real step_ps = $rtoi(1.0e15 / (64.0 * freq_hz) + 0.5) / 1000.0;

    real amplitude, f1, f2, stop_s;
    string name;
    real in = 0.0;
    real outp, outn;
    logic [3:0] trim = 4'd8;
    integer file;

    balun_model #(
`include "balun_parameters.svh"
    ) dut (
        .in(in),
        .trim(trim),
        .outp(outp),
        .outn(outn)
    );

    function automatic real source(input real t);
        return amplitude * ($sin(2.0 * pi * f1 * t) + $sin(2.0 * pi * f2 * t));
    endfunction

    always #1 in = source($realtime * 1.0e-12);

    initial begin
        if (!$value$plusargs("amplitude=%g", amplitude) || !$value$plusargs("f1=%g", f1)
                || !$value$plusargs("f2=%g", f2) || !$value$plusargs("stop=%g", stop_s)
                || !$value$plusargs("file=%s", name)) begin
            $display("two_tone_tb: error: +amplitude, +f1, +f2, +stop and +file are needed");
            $fatal(1);
        end
        file = $fopen(name, "w");
        $fwrite(file, " time v(in) v(outp) v(outn)\n");
        #0.001;
        while ($realtime + step_ps <= stop_s * 1.0e12 + 0.5) begin
            #(step_ps);
            $fwrite(file, " %.12e %.12e %.12e %.12e\n", $realtime * 1.0e-12, source($realtime * 1.0e-12),
                    outp, outn);
        end
        $fclose(file);
        $finish;
    end
endmodule
