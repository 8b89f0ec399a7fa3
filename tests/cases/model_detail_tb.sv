// Hand-written test input: baselines, range-change charges and pole-zero tails of the model

`timescale 1ns/1ps

module model_detail_tb;

  parameter real STEP_NS = 0.25;
  localparam real RECORD_NS = 34500.0;

  real iin;
  logic range;
  real outp;
  real outn;

  pavcsa_model #(.STEP_NS(STEP_NS)) channel
    (.iin(iin), .range(range), .outp(outp), .outn(outn),
     .th(8'd0), .en(1'b0), .hit());

  `include "pavcsa_bench.svh"

  function automatic real mean(input real from_ns, input real to_ns);
    real sum;
    sum = 0.0;
    for (int index = index_of(from_ns); index < index_of(to_ns); index++)
      sum += wave[index];
    return sum / (index_of(to_ns) - index_of(from_ns));
  endfunction

  // signed extreme of vdiff - reference over 400 ns from at_ns
  function automatic real extreme(input real at_ns, input real reference);
    real found;
    found = 0.0;
    for (int index = index_of(at_ns); index <= index_of(at_ns + 400.0); index++)
      if ((wave[index] - reference) ** 2 > found ** 2)
        found = wave[index] - reference;
    return found;
  endfunction

  initial begin
    real base;

    // change the range on a quiet channel, pulse each range long after, then overload
    range = 1'b1;
    pulse(10000.0, 40.0);
    pulse(26000.0, 165.0);
    pulse(30000.0, 400.0);
    pulse(32000.0, -400.0);
    run_to(2000.0);
    range = 1'b0;
    run_to(18000.0);
    range = 1'b1;
    run_to(RECORD_NS + STEP_NS);

    // print the figures
    $display("base_high_mv = %.9f", 1000.0 * mean(1500.0, 2000.0));
    $display("base_low_mv = %.9f", 1000.0 * mean(9500.0, 10000.0));
    $display("switch_down_mv = %.6f", 1000.0 * extreme(2000.0, mean(1500.0, 2000.0)));
    $display("switch_up_mv = %.6f", 1000.0 * extreme(18000.0, mean(17500.0, 18000.0)));
    base = mean(9500.0, 10000.0);
    $display("tail_low_mv = %.6f", 1000.0 * (wave[index_of(11000.0)] - base));
    base = mean(25500.0, 26000.0);
    $display("tail_high_mv = %.6f", 1000.0 * (wave[index_of(27000.0)] - base));
    $display("clip_top_v = %.6f", extreme(30000.0, 0.0));
    $display("clip_bottom_v = %.6f", extreme(32000.0, 0.0));
    $finish;
  end

endmodule
