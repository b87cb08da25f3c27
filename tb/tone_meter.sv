`timescale 1ps / 1fs

// amplitude of the freq_hz component of two real signals over whole periods, by a single-bin DFT
module tone_meter #(
    parameter real freq_hz = 433e6,
    parameter int periods = 4,
    parameter int samples_per_period = 32
) (
    input real a,
    input real b
);

  localparam real pi = 3.141592653589793;
  localparam real period_ps = 1.0e12 / freq_hz;

  // the phase comes from the sample's own time, so a step that the time precision rounds costs nothing
  task automatic measure(output real amplitude_a, output real amplitude_b);
    real sum_a_cos, sum_a_sin, sum_b_cos, sum_b_sin, phase;
    int count;

    sum_a_cos = 0.0;
    sum_a_sin = 0.0;
    sum_b_cos = 0.0;
    sum_b_sin = 0.0;
    count = periods * samples_per_period;

    for (int k = 0; k < count; k++) begin
      #(period_ps / samples_per_period);
      phase = 2.0 * pi * freq_hz * ($realtime * 1.0e-12);
      sum_a_cos += a * $cos(phase);
      sum_a_sin += a * $sin(phase);
      sum_b_cos += b * $cos(phase);
      sum_b_sin += b * $sin(phase);
    end

    amplitude_a = 2.0 / count * $sqrt(sum_a_cos ** 2 + sum_a_sin ** 2);
    amplitude_b = 2.0 / count * $sqrt(sum_b_cos ** 2 + sum_b_sin ** 2);
  endtask

endmodule
