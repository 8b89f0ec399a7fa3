// pavcsa model pulse testbench

`timescale 1ns/1ps

module pavcsa_pulse_tb;

  parameter real STEP_NS = 0.25;
  localparam real RECORD_NS = 12000.0;
  localparam real FULL_SCALE_V = 0.825;

  real iin;
  logic range;
  real outp;
  real outn;

  pavcsa_model #(.STEP_NS(STEP_NS)) channel
    (.iin(iin), .range(range), .outp(outp), .outn(outn),
     .th(8'd0), .en(1'b0), .hit());

  `include "pavcsa_bench.svh"

  initial begin
    real base_high;
    real base_low;
    real amp_high;
    real amp_low;
    real tp_high;
    real tp_low;
    real settle_down;
    real settle_up;
    bit found_high;
    bit found_low;
    bit found_down;
    bit found_up;
    int wave_file;

    // drive the channel testbench's stimulus
    range = 1'b1;
    pulse(2000.0, 165.0);
    pulse(7000.0, 40.0);
    $display("pavcsa_pulse_tb: high range, 165 fC at 2 us");
    run_to(4500.0);
    range = 1'b0;
    $display("pavcsa_pulse_tb: low range at 4.5 us, 40 fC at 7 us");
    run_to(9500.0);
    range = 1'b1;
    $display("pavcsa_pulse_tb: high range at 9.5 us");
    run_to(RECORD_NS + STEP_NS);

    // measure the pulses
    measure_pulse(2000.0, base_high, amp_high, tp_high, found_high);
    measure_pulse(7000.0, base_low, amp_low, tp_low, found_low);
    if (!found_high || !found_low)
      $fatal(1, "Error: a pulse could not be measured");

    // measure the range changes 2 us later
    largest_deviation(6500.0, 6990.0, base_high, settle_down, found_down);
    largest_deviation(11500.0, 12000.0, base_low, settle_up, found_up);
    if (!found_down || !found_up)
      $fatal(1, "Error: a range change could not be measured");

    // print the figures
    // differential output for the datasheet's plots, in the layout of ngspice's wrdata
    wave_file = $fopen("model_wave.txt", "w");
    if (wave_file == 0)
      $fatal(1, "Error: model_wave.txt cannot be written");
    $fdisplay(wave_file, " time vdiff");
    for (int index = 0; index < recorded; index += 2)
      $fdisplay(wave_file, " %.6e %.8e", index * STEP_NS * 1.0e-9, wave[index]);
    $fclose(wave_file);

    $display("gain_high = %.6g", amp_high * 1000.0 / 165.0);
    $display("gain_low = %.6g", amp_low * 1000.0 / 40.0);
    $display("tp_high = %.6g", tp_high);
    $display("tp_low = %.6g", tp_low);
    $display("amp_high = %.6g", amp_high);
    $display("amp_low = %.6g", amp_low);
    $display("settle_down_pct = %.6g", 100.0 * settle_down / FULL_SCALE_V);
    $display("settle_up_pct = %.6g", 100.0 * settle_up / FULL_SCALE_V);
    $finish;
  end

endmodule
