// Hand-written test input: a range change 2.5 us after a pulse

`timescale 1ns/1ps

module model_residual_tb;

  parameter real STEP_NS = 0.25;
  localparam real RECORD_NS = 6000.0;

  real iin;
  logic range;
  real outp;
  real outn;

  pavcsa_model #(.STEP_NS(STEP_NS)) channel
    (.iin(iin), .range(range), .outp(outp), .outn(outn),
     .th(8'd0), .en(1'b0), .hit());

  `include "pavcsa_bench.svh"

  initial begin
    real base;
    real found;

    // full scale on the low range, then a change to the high range
    range = 1'b0;
    pulse(2000.0, 40.0);
    run_to(4500.0);
    range = 1'b1;
    run_to(RECORD_NS + STEP_NS);

    // largest distance from the level just before the change
    base = wave[index_of(4499.0)];
    found = 0.0;
    for (int index = index_of(4500.0); index <= index_of(4900.0); index++)
      if ((wave[index] - base) ** 2 > found ** 2)
        found = wave[index] - base;
    $display("switch_up_mv = %.6f", 1000.0 * found);
    $finish;
  end

endmodule
