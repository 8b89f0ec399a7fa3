// pavcsa model gain curve record

`timescale 1ns/1ps

module gain_tb;

  parameter real STEP_NS = 0.25;
  localparam int CHARGES = 20;
  localparam real CHARGE_MIN_FC = 1.0;
  localparam real CHARGE_MAX_FC = 200.0;
  localparam real HIGH_START_NS = 2000.0;
  localparam real SPACING_NS = 5000.0;
  localparam real CHANGE_NS = HIGH_START_NS + CHARGES * SPACING_NS;
  localparam real LOW_START_NS = CHANGE_NS + 20000.0;
  localparam real RECORD_NS = LOW_START_NS + CHARGES * SPACING_NS;

  real iin;
  logic range;
  real outp;
  real outn;

  pavcsa_model #(.STEP_NS(STEP_NS)) channel
    (.iin(iin), .range(range), .outp(outp), .outn(outn),
     .th(8'd0), .en(1'b0), .hit());

  `include "pavcsa_bench.svh"

  // log-spaced charges
  function automatic real charge_of(input int index);
    return CHARGE_MIN_FC * (CHARGE_MAX_FC / CHARGE_MIN_FC) ** (real'(index) / (CHARGES - 1));
  endfunction

  // print one row per pulse, against the gain at the smallest charge
  task automatic report(input string name, input real start_ns);
    real base;
    real amplitude;
    real peaking_ns;
    real small_gain;
    real gain;
    bit found;
    for (int index = 0; index < CHARGES; index++) begin
      measure_pulse(start_ns + index * SPACING_NS, base, amplitude, peaking_ns, found);
      if (!found)
        $fatal(1, "Error: the %0.3g fC pulse on the %s range could not be measured", charge_of(index), name);
      gain = amplitude * 1000.0 / charge_of(index);
      if (index == 0) small_gain = gain;
      $display("%s %.4g %.6g %.6g %.4f", name, charge_of(index), amplitude, gain,
               100.0 * (gain / small_gain - 1.0));
    end
  endtask

  initial begin
    // queue the high range, then the low range
    range = 1'b1;
    for (int index = 0; index < CHARGES; index++)
      pulse(HIGH_START_NS + index * SPACING_NS, charge_of(index));
    for (int index = 0; index < CHARGES; index++)
      pulse(LOW_START_NS + index * SPACING_NS, charge_of(index));
    $display("gain_tb: %0d charges from %0.0f to %0.0f fC, high range", CHARGES, CHARGE_MIN_FC, CHARGE_MAX_FC);
    // The core's slow tail crosses a range change at the new gain, so the low range waits 20 us.
    run_to(CHANGE_NS);
    range = 1'b0;
    $display("gain_tb: low range");
    run_to(RECORD_NS + STEP_NS);

    // print the table
    $display("range charge_fc amplitude_v gain_mv_fc deviation_pct");
    report("high", HIGH_START_NS);
    report("low", LOW_START_NS);
    $finish;
  end

endmodule
