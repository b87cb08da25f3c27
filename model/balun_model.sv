`timescale 1ps / 1fs

// Defaults are the figures that the model bench wrote at tt, from the block schematics and the
// extracted core's output wiring (signoff sim signoff/balun.toml model --corner tt). The input
// network's factor comes from the same bench's .ac of the extracted core with the coupling drawn.
// Admittances are in siemens, capacitances in farads and currents in amperes.
module balun_model #(
    parameter real freq_hz = 433e6,

    // input network from the pin to the signal gates at freq_hz, v(in_g) / v(in)
    parameter real coupling_re = 0.978494,
    parameter real coupling_im = 0.00190038,

    // soft limit of the splitting pairs
    parameter real vlim = 0.147586,

    // splitting OTAs at freq_hz, outn's seen from its inverting pin
    parameter real gm1_p_re = 0.00404887,
    parameter real gm1_p_im = -0.000478086,
    parameter real gm1_n_re = 0.00406503,
    parameter real gm1_n_im = -0.000433189,

    // diode-connected load OTAs at code 8
    parameter real y3_p_re = 0.00339761,
    parameter real y3_p_im = -0.000107911,
    parameter real y3_n_re = 0.00339715,
    parameter real y3_n_im = -0.00010831,

    // splitting OTAs' output admittance
    parameter real yo_p_re = 0.000156028,
    parameter real yo_p_im = 0.000130688,
    parameter real yo_n_re = 0.000156031,
    parameter real yo_n_im = 0.00013069,

    // mixer port: half the resistor's conductance, and each side's capacitance to ground
    parameter real g_mix = 0.000476983,
    parameter real c_mix = 1.18226e-13,

    // extracted wiring of the outputs
    parameter real c_wire_p = 6.90884e-14,
    parameter real c_wire_n = 6.90419e-14,

    // common-mode conductance taken from each side by the load OTAs' shared reference
    parameter real y_share = 0.000242354,

    // trimmed load tail current at each code, and the power of it that Y3 follows
    parameter real y3_exponent = 0.862547,
    parameter real i_tail_0 = 0.000313811,
    parameter real i_tail_1 = 0.000323074,
    parameter real i_tail_2 = 0.000332337,
    parameter real i_tail_3 = 0.000341599,
    parameter real i_tail_4 = 0.000350862,
    parameter real i_tail_5 = 0.000360125,
    parameter real i_tail_6 = 0.000369388,
    parameter real i_tail_7 = 0.00037865,
    parameter real i_tail_8 = 0.000387913,
    parameter real i_tail_9 = 0.000397176,
    parameter real i_tail_10 = 0.000406439,
    parameter real i_tail_11 = 0.000415701,
    parameter real i_tail_12 = 0.000424964,
    parameter real i_tail_13 = 0.000434226,
    parameter real i_tail_14 = 0.000443489,
    parameter real i_tail_15 = 0.000452752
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
    localparam real theta = omega * h;

    // Gm1 enters by its magnitude. Its phase turns both sides alike to within a degree, which moves
    // the differential gain by less than 0.001 dB.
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

    // At small signal each output node obeys (G + j omega C) v = Gm1 in_g + (g_mix + y_share) vmean
    // at freq_hz, with vmean the mean of the outputs. The real parts of the admittances are G.
    // Their imaginary parts already hold the devices' capacitance (and the load mirror's lag), so
    // they are turned into C at freq_hz and only the mixer's and the wiring's capacitance are added,
    // to count nothing twice. Only the real part of Y3 follows the trim, because its imaginary part
    // barely moves with the tail current.
    localparam real pull = g_mix + y_share;
    real scale, g_p, g_n, c_p, c_n, tau_p, tau_n, k_p, k_n, v, vmean, i3_p, excess_p, excess_n, drive_p, drive_n;
    real in_g, in_last;

    initial begin
        outp = 0.0;
        outn = 0.0;
        in_last = 0.0;
    end

    always #(step_ps) begin
        // The gates see (coupling_re + j coupling_im) in at freq_hz. For a tone at freq_hz,
        // (in cos(theta) - in_last) / sin(theta) is exactly j in, where a plain difference would lag by
        // half a step.
        in_g = coupling_re * in + coupling_im * (in * $cos(theta) - in_last) / $sin(theta);
        in_last = in;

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

            // Each load OTA conducts at most its tail current, I3 tanh(g3 v / I3) in place of g3 v,
            // and the excess over g3 v is taken at the outputs of the step before.
            i3_p = tail_current(trim);
            excess_p = i3_p * $tanh(scale * y3_p_re * outp / i3_p) - scale * y3_p_re * outp;
            excess_n = i_tail_8 * $tanh(y3_n_re * outn / i_tail_8) - y3_n_re * outn;

            // soft limit of the splitting pairs
            v = vlim * $tanh(in_g / vlim);
            drive_p = gm1_p * v - excess_p;
            drive_n = -gm1_n * v - excess_n;
            k_p = 1.0 - $exp(-h / tau_p);
            k_n = 1.0 - $exp(-h / tau_n);

            // The mixer resistor and the shared reference pull each side to the mean of the new
            // outputs, which is linear in them, so it is solved first. A mean one step old misreads
            // an imbalance of 7.5 dB by 0.02 dB.
            vmean = 0.5 * ((1.0 - k_p) * outp + k_p * drive_p / g_p + (1.0 - k_n) * outn + k_n * drive_n / g_n)
                    / (1.0 - 0.5 * pull * (k_p / g_p + k_n / g_n));
            outp = outp + k_p * ((drive_p + pull * vmean) / g_p - outp);
            outn = outn + k_n * ((drive_n + pull * vmean) / g_n - outn);
        end
    end

endmodule
