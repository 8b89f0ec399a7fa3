// Hand-written test input: known waveforms for the model bench's pulse measurement

`timescale 1ns/1ps

module model_measure_tb;

  parameter real STEP_NS = 0.25;
  localparam real RECORD_NS = 17000.0;

  real iin;
  real outp;
  real outn;
  real not_a_number;

  `include "pavcsa_bench.svh"

  function automatic real bump(input real t, input real centre, input real height);
    return height * $exp(-0.5 * ((t - centre) / 15.0) ** 2);
  endfunction

  // known differential output at time t
  function automatic real known(input real t);
    real v;
    v = 0.1 + bump(t, 2073.4, 0.5);
    v += bump(t, 4100.0, 0.5) + bump(t, 4250.0, 0.3);
    v += bump(t, 6100.0, 0.3) + bump(t, 6250.0, 0.5);
    v += bump(t, 8080.0, -0.5);
    if (t > 10000.0 && t < 11000.0) v += 0.001 * (t - 10000.0);
    v += bump(t, 12080.0, 0.5);
    if (t == 11800.0) v = not_a_number;
    v += bump(t, 14100.0, 0.02) + bump(t, 14300.0, -0.03);
    v += bump(t, 15100.0, -0.03) + bump(t, 15300.0, 0.02);
    if (t == 16200.0) v = not_a_number;
    return v;
  endfunction

  // drive it on the step grid
  initial begin
    not_a_number = $bitstoreal(64'h7FF8_0000_0000_0000);
    forever begin
      outp = 0.9 + known($realtime) / 2.0;
      outn = 0.9 - known($realtime) / 2.0;
      #(STEP_NS);
    end
  end

  initial begin
    real base;
    real amplitude;
    real peaking_ns;
    real deviation;
    bit found;

    run_to(RECORD_NS + STEP_NS);

    measure_pulse(2000.0, base, amplitude, peaking_ns, found);
    $display("single_found = %0d", found);
    $display("single_base = %.6f", base);
    $display("single_amplitude = %.6f", amplitude);
    $display("single_peaking = %.4f", peaking_ns);

    measure_pulse(4000.0, base, amplitude, peaking_ns, found);
    $display("larger_first_amplitude = %.6f", amplitude);
    $display("larger_first_peaking = %.4f", peaking_ns);
    measure_pulse(6000.0, base, amplitude, peaking_ns, found);
    $display("larger_second_amplitude = %.6f", amplitude);
    $display("larger_second_peaking = %.4f", peaking_ns);

    measure_pulse(8000.0, base, amplitude, peaking_ns, found);
    $display("negative_found = %0d", found);
    measure_pulse(10000.0, base, amplitude, peaking_ns, found);
    $display("ramp_found = %0d", found);
    measure_pulse(12000.0, base, amplitude, peaking_ns, found);
    $display("nan_base_found = %0d", found);
    measure_pulse(16800.0, base, amplitude, peaking_ns, found);
    $display("late_found = %0d", found);

    largest_deviation(14000.0, 14400.0, 0.1, deviation, found);
    $display("deviation_negative_second = %.6f", deviation);
    largest_deviation(15000.0, 15400.0, 0.1, deviation, found);
    $display("deviation_negative_first = %.6f", deviation);
    largest_deviation(16000.0, 16400.0, 0.1, deviation, found);
    $display("deviation_nan_found = %0d", found);
    largest_deviation(16900.0, 17500.0, 0.1, deviation, found);
    $display("deviation_late_found = %0d", found);
    $finish;
  end

endmodule
