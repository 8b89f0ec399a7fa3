// pavcsa model self-checking testbench

`timescale 1ns/1ps

module pavcsa_tb;

  parameter real STEP_NS = 0.25;
  localparam real RECORD_NS = 15600.0;
  localparam real RESET_NS = 100.0;
  localparam real FULL_SCALE_V = 0.825;
  localparam real SETTLE_PCT = 1.0;
  localparam real TP_MIN_NS = 59.5;
  localparam real TP_MAX_NS = 80.5;

  real iin;
  logic range;
  real outp;
  real outn;

  int failures = 0;
  bit outp_bad = 0;
  bit outn_bad = 0;
  bit number_while_unknown = 0;

  pavcsa_model #(.STEP_NS(STEP_NS)) channel (.iin(iin), .range(range), .outp(outp), .outn(outn));

  `include "pavcsa_bench.svh"

  // watch the outputs, NaN while the pin is undriven and numbers from then on
  always @(sampled) begin
    if (tick * STEP_NS < RESET_NS) begin
      if (outp == outp || outn == outn)
        number_while_unknown = 1;
    end else begin
      if (!is_number(outp)) outp_bad = 1;
      if (!is_number(outn)) outn_bad = 1;
    end
  end

  // print one check and count its failure
  task automatic report(input string name, input real value, input string unit, input real low,
                        input real high);
    bit pass;
    pass = is_number(value) && value >= low && value <= high;
    $display("pavcsa_tb: %s %.4g %s, limits %.4g to %.4g, %s", name, value, unit, low, high,
             pass ? "pass" : "FAIL");
    if (!pass) failures++;
  endtask

  // check gain and peaking time of one pulse
  task automatic check_pulse(input string name, input real at_ns, input real charge_fc,
                             input real gain_min, input real gain_max);
    real base;
    real amplitude;
    real peaking_ns;
    bit found;
    measure_pulse(at_ns, base, amplitude, peaking_ns, found);
    if (!found) begin
      $display("pavcsa_tb: %s at %0.1f ns could not be measured, FAIL", name, at_ns);
      failures += 2;
      return;
    end
    report({name, " gain"}, amplitude * 1000.0 / charge_fc, "mV/fC", gain_min, gain_max);
    report({name, " peaking time"}, peaking_ns, "ns", TP_MIN_NS, TP_MAX_NS);
  endtask

  // check the distance from the baseline before a change, 2 us to 2.5 us after it
  task automatic check_settle(input string name, input real change_ns);
    real base;
    real deviation;
    bit found;
    found = 1;
    base = 0.0;
    for (int index = index_of(change_ns - BASE_NS); index < index_of(change_ns); index++)
      base += wave[index];
    base /= index_of(BASE_NS);
    if (!is_number(base)) begin
      $display("Error: no baseline before the change at %0.1f ns", change_ns);
      found = 0;
    end
    if (found)
      largest_deviation(change_ns + 2000.0, change_ns + 2500.0, base, deviation, found);
    if (!found) begin
      $display("pavcsa_tb: %s could not be measured, FAIL", name);
      failures++;
      return;
    end
    report(name, 100.0 * deviation / FULL_SCALE_V, "% of full scale", 0.0, SETTLE_PCT);
  endtask

  initial begin
    // leave the pin undriven at power-up
    range = 1'bx;
    $display("pavcsa_tb: range pin undriven for %0.0f ns", RESET_NS);
    run_to(RESET_NS);
    range = 1'b1;

    // queue the pulses and change the range
    pulse(2000.0, 165.0);
    pulse(4000.0, 33.0);
    pulse(9000.0, 40.0);
    pulse(11000.0, 8.0);
    $display("pavcsa_tb: high range, 165 fC at 2 us and 33 fC at 4 us");
    run_to(6000.0);
    range = 1'b0;
    $display("pavcsa_tb: low range at 6 us, 40 fC at 9 us and 8 fC at 11 us");
    run_to(13000.0);
    range = 1'b1;
    $display("pavcsa_tb: high range at 13 us");
    run_to(RECORD_NS + STEP_NS);

    // check the pulses
    check_pulse("high range 165 fC", 2000.0, 165.0, 4.25, 5.75);
    check_pulse("high range 33 fC", 4000.0, 33.0, 4.25, 5.75);
    check_pulse("low range 40 fC", 9000.0, 40.0, 17.0, 23.0);
    check_pulse("low range 8 fC", 11000.0, 8.0, 17.0, 23.0);

    // check the range changes
    check_settle("change to low range", 6000.0);
    check_settle("change to high range", 13000.0);

    // check the output values
    $display("pavcsa_tb: outputs NaN while the pin is undriven, %s", number_while_unknown ? "FAIL" : "pass");
    if (number_while_unknown) failures++;
    $display("pavcsa_tb: outp always a number after reset, %s", outp_bad ? "FAIL" : "pass");
    if (outp_bad) failures++;
    $display("pavcsa_tb: outn always a number after reset, %s", outn_bad ? "FAIL" : "pass");
    if (outn_bad) failures++;

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
