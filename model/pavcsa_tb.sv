// pavcsa model self-checking testbench

`timescale 1ns/1ps

module pavcsa_tb;

  parameter real STEP_NS = 0.25;
  localparam real RECORD_NS = 26000.0;
  localparam real RESET_NS = 100.0;
  localparam real FULL_SCALE_V = 0.825;
  localparam real SETTLE_PCT = 1.0;
  localparam real TP_MIN_NS = 59.5;
  localparam real TP_MAX_NS = 80.5;
  localparam real TARGET_MV = 20.0;
  localparam real HIT_WINDOW_NS = 1000.0;
  localparam real DELAY_TOLERANCE_NS = 0.01;
  localparam int RISES_MAX = 64;

  `include "pavcsa_params.svh"

  // code nearest a 20 mV threshold
  localparam int TH_CODE = 40 + $rtoi($floor((TARGET_MV - DISC_TRIP40_MV) / DISC_LSB_MV + 0.5));
  localparam real THRESHOLD_V = (DISC_TRIP40_MV + (TH_CODE - 40) * DISC_LSB_MV) * 1.0e-3;

  real iin;
  logic range;
  real outp;
  real outn;
  logic [7:0] th;
  logic en;
  logic hit;

  int failures = 0;
  bit outp_bad = 0;
  bit outn_bad = 0;
  bit number_while_unknown = 0;
  bit hit_while_unknown = 0;
  bit hit_while_disabled = 0;
  real rise_at [0:RISES_MAX - 1];
  int rises = 0;

  pavcsa_model #(.STEP_NS(STEP_NS)) channel
    (.iin(iin), .range(range), .th(th), .en(en), .outp(outp), .outn(outn), .hit(hit));

  `include "pavcsa_bench.svh"

  // watch the outputs, NaN while the pin is undriven and numbers from then on
  always @(sampled) begin
    if (tick * STEP_NS < RESET_NS) begin
      if (outp == outp || outn == outn)
        number_while_unknown = 1;
      if (hit !== 1'bx)
        hit_while_unknown = 1;
    end else begin
      if (!is_number(outp)) outp_bad = 1;
      if (!is_number(outn)) outn_bad = 1;
    end
    if (en === 1'b0 && hit !== 1'b0)
      hit_while_disabled = 1;
  end

  // keep the time of every rise of hit after reset
  always @(posedge hit)
    if ($realtime >= RESET_NS) begin
      if (rises < RISES_MAX)
        rise_at[rises] = $realtime;
      rises++;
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

  // Check the hits of a pulse, and the delay from the output's crossing of the threshold
  // to the hit, the crossing read on a straight line between samples as the model does.
  task automatic check_hits(input string name, input real at_ns, input int expected);
    int count;
    int first;
    int crossing;
    real crossing_ns;
    count = 0;
    first = -1;
    for (int index = 0; index < rises && index < RISES_MAX; index++)
      if (rise_at[index] >= at_ns && rise_at[index] < at_ns + HIT_WINDOW_NS) begin
        if (first < 0) first = index;
        count++;
      end
    report({name, " hits"}, count, "per pulse", expected, expected);
    if (expected == 0)
      return;
    crossing = -1;
    for (int index = index_of(at_ns); index < index_of(at_ns + HIT_WINDOW_NS) && crossing < 0; index++)
      if (wave[index] > THRESHOLD_V)
        crossing = index;
    if (first < 0 || crossing <= index_of(at_ns)) begin
      $display("pavcsa_tb: %s delay could not be measured, FAIL", name);
      failures++;
      return;
    end
    crossing_ns = (crossing - 1 + (THRESHOLD_V - wave[crossing - 1]) / (wave[crossing] - wave[crossing - 1])) * STEP_NS;
    report({name, " delay"}, rise_at[first] - crossing_ns, "ns", DISC_DELAY_NS - DELAY_TOLERANCE_NS,
           DISC_DELAY_NS + DELAY_TOLERANCE_NS);
  endtask

  initial begin
    real base_high;
    real base_low;
    real amplitude_high;
    real amplitude_low;
    real peaking_ns;
    real charge_high_fc;
    real charge_low_fc;
    bit found_high;
    bit found_low;

    // leave the pins undriven at power-up
    range = 1'bx;
    th = 8'bx;
    en = 1'bx;
    $display("pavcsa_tb: range, th and en undriven for %0.0f ns", RESET_NS);
    run_to(RESET_NS);
    range = 1'b1;
    th = TH_CODE;
    en = 1'b1;
    $display("pavcsa_tb: threshold code %0d, %0.2f mV", TH_CODE, THRESHOLD_V * 1.0e3);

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

    // Size the discriminator's pulses from the gains just measured, as 1.5 and 0.5 times
    // the threshold above each range's baseline. Where a gain cannot be measured the run
    // goes on at the nominal gain, so that every later check is still printed.
    measure_pulse(4000.0, base_high, amplitude_high, peaking_ns, found_high);
    measure_pulse(11000.0, base_low, amplitude_low, peaking_ns, found_low);
    if (!found_high || !found_low) begin
      $display("pavcsa_tb: gains to size the discriminator's pulses could not be measured, FAIL");
      failures++;
      base_high = 0.0;
      base_low = 0.0;
      amplitude_high = 0.165;
      amplitude_low = 0.16;
    end
    charge_high_fc = (THRESHOLD_V - base_high) * 33.0 / amplitude_high;
    charge_low_fc = (THRESHOLD_V - base_low) * 8.0 / amplitude_low;
    pulse(16000.0, 1.5 * charge_high_fc);
    pulse(17000.0, 0.5 * charge_high_fc);
    pulse(18500.0, 165.0);
    pulse(24000.0, 1.5 * charge_low_fc);
    pulse(25000.0, 0.5 * charge_low_fc);
    $display("pavcsa_tb: %0.2f and %0.2f fC at 16 and 17 us, 165 fC at 18.5 us with en low from 18 to 19.5 us",
             1.5 * charge_high_fc, 0.5 * charge_high_fc);
    run_to(18000.0);
    en = 1'b0;
    run_to(19500.0);
    en = 1'b1;
    run_to(20000.0);
    range = 1'b0;
    $display("pavcsa_tb: low range at 20 us, %0.3f and %0.3f fC at 24 and 25 us", 1.5 * charge_low_fc,
             0.5 * charge_low_fc);
    run_to(RECORD_NS + STEP_NS);

    // check the pulses
    check_pulse("high range 165 fC", 2000.0, 165.0, 4.25, 5.75);
    check_pulse("high range 33 fC", 4000.0, 33.0, 4.25, 5.75);
    check_pulse("low range 40 fC", 9000.0, 40.0, 17.0, 23.0);
    check_pulse("low range 8 fC", 11000.0, 8.0, 17.0, 23.0);

    // check the range changes
    check_settle("change to low range", 6000.0);
    check_settle("change to high range", 13000.0);

    // check the discriminator
    check_hits("high range 165 fC", 2000.0, 1);
    check_hits("low range 40 fC", 9000.0, 1);
    check_hits("high range 1.5 times the threshold", 16000.0, 1);
    check_hits("high range half the threshold", 17000.0, 0);
    check_hits("low range 1.5 times the threshold", 24000.0, 1);
    check_hits("low range half the threshold", 25000.0, 0);
    check_hits("high range 165 fC with en low", 18000.0, 0);
    $display("pavcsa_tb: hit low while en is low, %s", hit_while_disabled ? "FAIL" : "pass");
    if (hit_while_disabled) failures++;
    $display("pavcsa_tb: hit unknown while the pins are undriven, %s", hit_while_unknown ? "FAIL" : "pass");
    if (hit_while_unknown) failures++;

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
