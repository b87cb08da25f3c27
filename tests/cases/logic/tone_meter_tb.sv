`timescale 1ps / 1fs

// known tones into the meter: amplitudes, phases, an offset and a harmonic that it must reject
module tone_meter_tb;

  localparam real pi = 3.141592653589793;
  localparam real freq_hz = 433e6;

  real amplitude_a = 0.2, amplitude_b = 0.1, phase_b = 1.0, offset = 0.05, harmonic = 0.03;
  real a, b, measured_a, measured_b;
  real bad = 0.0;

  tone_meter #(.freq_hz(freq_hz)) meter (.a(a), .b(b));

  always #7 begin
    a = amplitude_a * $sin(2.0 * pi * freq_hz * $realtime * 1.0e-12 + 0.3) + bad;
    b = amplitude_b * $sin(2.0 * pi * freq_hz * $realtime * 1.0e-12 + phase_b) + offset
        + harmonic * $sin(4.0 * pi * freq_hz * $realtime * 1.0e-12);
  end

  initial begin
    #1000 meter.measure(measured_a, measured_b);
    $display("first a = %.6f b = %.6f", measured_a, measured_b);

    amplitude_a = 0.05;
    amplitude_b = 0.15;
    #1000 meter.measure(measured_a, measured_b);
    $display("second a = %.6f b = %.6f", measured_a, measured_b);

    bad = 0.0 / 0.0;
    #1000 meter.measure(measured_a, measured_b);
    $display("unknown a = %f b = %.6f", measured_a, measured_b);
    $finish;
  end

endmodule
