`timescale 1ps / 1fs

// Defaults are the tt figures of the model bench on the extracted core
// (signoff sim signoff/balun.toml model --corner tt).
module balun_model #(
    parameter real freq_hz = 433e6,

    // soft limit of the splitting pairs
    parameter real vlim = 0.25,

    // splitting OTAs at freq_hz, outn's taken from its inverting pin, siemens
    parameter real gm1_p_re = 3.0e-3,
    parameter real gm1_p_im = 0.0,
    parameter real gm1_n_re = 3.0e-3,
    parameter real gm1_n_im = 0.0,

    // diode-connected load OTAs at code 8
    parameter real y3_p_re = 2.2e-3,
    parameter real y3_p_im = 0.0,
    parameter real y3_n_re = 2.2e-3,
    parameter real y3_n_im = 0.0,

    // splitting OTAs' output admittance
    parameter real yo_p_re = 0.25e-3,
    parameter real yo_p_im = 0.2e-3,
    parameter real yo_n_re = 0.25e-3,
    parameter real yo_n_im = 0.2e-3,

    // mixer port: half the resistor's conductance, and each side's capacitance to ground
    parameter real g_mix = 0.5e-3,
    parameter real c_mix = 115e-15,

    // extracted wiring of the outputs
    parameter real c_wire_p = 66.5e-15,
    parameter real c_wire_n = 66.2e-15,

    // common-mode conductance taken from each side by the load OTAs' shared reference
    parameter real y_share = 0.24e-3,

    // trimmed load tail current at each code, and the power of it that Y3 follows
    parameter real y3_exponent = 0.6,
    parameter real i_tail_0 = 300.0e-6,
    parameter real i_tail_1 = 309.4e-6,
    parameter real i_tail_2 = 318.8e-6,
    parameter real i_tail_3 = 328.1e-6,
    parameter real i_tail_4 = 337.5e-6,
    parameter real i_tail_5 = 346.9e-6,
    parameter real i_tail_6 = 356.3e-6,
    parameter real i_tail_7 = 365.6e-6,
    parameter real i_tail_8 = 375.0e-6,
    parameter real i_tail_9 = 384.4e-6,
    parameter real i_tail_10 = 393.8e-6,
    parameter real i_tail_11 = 403.1e-6,
    parameter real i_tail_12 = 412.5e-6,
    parameter real i_tail_13 = 421.9e-6,
    parameter real i_tail_14 = 431.3e-6,
    parameter real i_tail_15 = 440.6e-6
) (
    input real in,
    input logic [3:0] trim,
    output real outp,
    output real outn
);

    localparam real pi = 3.141592653589793;
    localparam real omega = 2.0 * pi * freq_hz;

    // fixed step of 1/64 period, rounded to the 1 fs precision that the delay keeps
    localparam real step_ps = $rtoi(1.0e15 / (64.0 * freq_hz) + 0.5) / 1000.0;
    localparam real h = step_ps * 1.0e-12;

    localparam real gm1_p = $sqrt(gm1_p_re * gm1_p_re + gm1_p_im * gm1_p_im);
    localparam real gm1_n = $sqrt(gm1_n_re * gm1_n_re + gm1_n_im * gm1_n_im);

    function automatic real tail_current(input logic [3:0] code);
        case (code)
            4'd0: return i_tail_0;
            4'd1: return i_tail_1;
            4'd2: return i_tail_2;
            4'd3: return i_tail_3;
            4'd4: return i_tail_4;
            4'd5: return i_tail_5;
            4'd6: return i_tail_6;
            4'd7: return i_tail_7;
            4'd8: return i_tail_8;
            4'd9: return i_tail_9;
            4'd10: return i_tail_10;
            4'd11: return i_tail_11;
            4'd12: return i_tail_12;
            4'd13: return i_tail_13;
            4'd14: return i_tail_14;
            default: return i_tail_15;
        endcase
    endfunction

    // Each output node obeys (G + j omega C) v = Gm1 vin + (g_mix + y_share) vmean at freq_hz, with
    // vmean the mean of the outputs. The real parts of the admittances are G. Their imaginary parts
    // already hold the devices' capacitance (and the load mirror's lag), so they are turned into C
    // at freq_hz and only the mixer's and the wiring's capacitance are added, to count nothing twice.
    // Only the real part of Y3 follows the trim, because its imaginary part barely moves with the
    // tail current.
    real scale, g_p, g_n, c_p, c_n, tau_p, tau_n, v, vmean;

    initial begin
        outp = 0.0;
        outn = 0.0;
    end

    always #(step_ps) begin
        // Y3 of the trimmed side follows its tail current
        scale = (tail_current(trim) / i_tail_8) ** y3_exponent;
        g_p = scale * y3_p_re + yo_p_re + g_mix;
        g_n = y3_n_re + yo_n_re + g_mix;
        c_p = (y3_p_im + yo_p_im) / omega + c_mix + c_wire_p;
        c_n = (y3_n_im + yo_n_im) / omega + c_mix + c_wire_n;
        tau_p = c_p / g_p;
        tau_n = c_n / g_n;

        if ($isunknown(trim) || tau_p <= 0.0 || tau_n <= 0.0) begin
            // no balance can be read from an unknown code or a pole that is not one
            outp = 0.0 / 0.0;
            outn = 0.0 / 0.0;
        end else begin
            if (outp != outp || outn != outn) begin
                outp = 0.0;
                outn = 0.0;
            end

            // soft limit, then the mixer resistor and the shared reference pull each side to the mean
            v = vlim * $tanh(in / vlim);
            vmean = 0.5 * (outp + outn);
            outp = outp + (1.0 - $exp(-h / tau_p)) * ((gm1_p * v + (g_mix + y_share) * vmean) / g_p - outp);
            outn = outn + (1.0 - $exp(-h / tau_n)) * ((-gm1_n * v + (g_mix + y_share) * vmean) / g_n - outn);
        end
    end

endmodule
