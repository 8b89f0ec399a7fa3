// pavcsa model ENC record

`timescale 1ns/1ps

module enc_tb;

  // A 1 ns step keeps fifteen channels inside two minutes. The model's step is exact for
  // an input held over it, and its noise is sized for whatever step it runs at.
  parameter real STEP_NS = 1.0;
  parameter int SEED = 11;
  localparam real RECORD_NS = 6000.0;
  localparam int CDET_COUNT = 7;
  localparam int PULSES = 200;
  localparam real SPACING_NS = 1000.0;
  localparam real TRAIN_NS = 8000.0;
  localparam real CHARGE_HIGH_FC = 10.0;
  localparam real CHARGE_LOW_FC = 2.5;
  localparam real ELECTRON_FC = 1.602176634e-4;

  `include "pavcsa_params.svh"

  function automatic real cdet_of(input int index);
    case (index)
      0: return 2.0;
      1: return 3.0;
      2: return 5.0;
      3: return 7.0;
      4: return 10.0;
      5: return 15.0;
      default: return 20.0;
    endcase
  endfunction

  real iin;
  real iin_low;
  logic range;
  real outp;
  real outn;
  logic range_high = 1'b1;
  logic range_low = 1'b0;

  int read_high = -1;
  int read_low = -1;
  event take_high;
  event take_low;

  real sum_high [0:CDET_COUNT - 1];
  real squares_high [0:CDET_COUNT - 1];
  real sum_low [0:CDET_COUNT - 1];
  real squares_low [0:CDET_COUNT - 1];
  int count_high = 0;
  int count_low = 0;

  // scale the train to the low range's charge
  assign iin_low = iin * CHARGE_LOW_FC / CHARGE_HIGH_FC;

  // noise-free reference for gain and peaking time
  pavcsa_model #(.STEP_NS(STEP_NS)) reference
    (.iin(iin), .range(range), .outp(outp), .outn(outn),
     .th(8'd0), .en(1'b0), .hit());

  `include "pavcsa_bench.svh"

  // one noisy channel per range and detector capacitance
  for (genvar index = 0; index < CDET_COUNT; index++) begin : sweep
    real outp_high;
    real outn_high;
    real outp_low;
    real outn_low;

    pavcsa_model #(.CDET_PF(cdet_of(index)), .SEED(SEED + 2 * index), .NOISE(1), .STEP_NS(STEP_NS)) high
      (.iin(iin), .range(range_high), .outp(outp_high), .outn(outn_high),
       .th(8'd0), .en(1'b0), .hit());
    pavcsa_model #(.CDET_PF(cdet_of(index)), .SEED(SEED + 2 * index + 1), .NOISE(1), .STEP_NS(STEP_NS)) low
      (.iin(iin_low), .range(range_low), .outp(outp_low), .outn(outn_low),
       .th(8'd0), .en(1'b0), .hit());

    initial begin
      sum_high[index] = 0.0;
      squares_high[index] = 0.0;
      sum_low[index] = 0.0;
      squares_low[index] = 0.0;
    end

    always @(take_high) begin
      sum_high[index] += outp_high - outn_high;
      squares_high[index] += (outp_high - outn_high) ** 2;
    end

    always @(take_low) begin
      sum_low[index] += outp_low - outn_low;
      squares_low[index] += (outp_low - outn_low) ** 2;
    end
  end

  // read every pulse of the train at the reference's peaking time
  always @(sampled) begin
    int offset;
    offset = tick - index_of(TRAIN_NS);
    if (offset >= 0 && offset < PULSES * index_of(SPACING_NS)) begin
      if (offset % index_of(SPACING_NS) == read_high) begin
        -> take_high;
        count_high++;
      end
      if (offset % index_of(SPACING_NS) == read_low) begin
        -> take_low;
        count_low++;
      end
    end
  end

  // spread at the peak over gain per electron
  function automatic real enc(input real sum, input real squares, input int count, input real gain_v_fc);
    real mean;
    mean = sum / count;
    return $sqrt(squares / count - mean * mean) / (gain_v_fc * ELECTRON_FC);
  endfunction

  function automatic real formula(input real a, input real b, input real c, input real cdet, input real gain_v_fc);
    return $sqrt(a + b * cdet + c * cdet * cdet) * 1.0e-3 / (gain_v_fc * ELECTRON_FC);
  endfunction

  initial begin
    real base_high;
    real base_low;
    real amp_high;
    real amp_low;
    real tp_high;
    real tp_low;
    real residue_high;
    real residue_low;
    bit found_high;
    bit found_low;
    bit found_residue_high;
    bit found_residue_low;

    // queue the reference pulses, then the train
    range = 1'b1;
    pulse(2000.0, CHARGE_HIGH_FC);
    pulse(4500.0, CHARGE_LOW_FC);
    for (int index = 0; index < PULSES; index++)
      pulse(TRAIN_NS + SPACING_NS * index, CHARGE_HIGH_FC);
    $display("enc_tb: reference pulses, %0.1f fC high range at 2 us, %0.1f fC low range at 4.5 us",
             CHARGE_HIGH_FC, CHARGE_LOW_FC);
    run_to(3500.0);
    range = 1'b0;
    run_to(RECORD_NS);

    // measure the reference pulses
    measure_pulse(2000.0, base_high, amp_high, tp_high, found_high);
    measure_pulse(4500.0, base_low, amp_low, tp_low, found_low);
    if (!found_high || !found_low)
      $fatal(1, "Error: a reference pulse could not be measured");

    // check that a pulse settles within the spacing
    largest_deviation(2000.0 + SPACING_NS - 10.0, 2000.0 + SPACING_NS + 10.0, base_high, residue_high,
                      found_residue_high);
    largest_deviation(4500.0 + SPACING_NS - 10.0, 4500.0 + SPACING_NS + 10.0, base_low, residue_low,
                      found_residue_low);
    if (!found_residue_high || !found_residue_low)
      $fatal(1, "Error: the residue after a reference pulse could not be measured");
    if (residue_high > 1.0e-3 * amp_high || residue_low > 1.0e-3 * amp_low)
      $fatal(1, "Error: a pulse has not settled to 0.1%% after %0.0f ns, lengthen SPACING_NS", SPACING_NS);

    read_high = index_of(tp_high);
    read_low = index_of(tp_low);
    $display("enc_tb: peaking time %0.2f ns high, %0.2f ns low", tp_high, tp_low);
    $display("enc_tb: %0d pulses per range every %0.0f ns on %0d noisy channels per range",
             PULSES, SPACING_NS, CDET_COUNT);

    // run the train
    for (int index = 1; index <= 4; index++) begin
      run_to(TRAIN_NS + index * PULSES * SPACING_NS / 4);
      $display("enc_tb: %0d pulses done", index * PULSES / 4);
    end
    run_to(TRAIN_NS + PULSES * SPACING_NS + STEP_NS);
    if (count_high != PULSES || count_low != PULSES)
      $fatal(1, "Error: %0d and %0d of %0d pulses were read", count_high, count_low, PULSES);

    // print the table
    $display("range cdet_pf enc_e formula_e");
    for (int index = 0; index < CDET_COUNT; index++)
      $display("high %0.0f %.1f %.1f", cdet_of(index),
               enc(sum_high[index], squares_high[index], PULSES, amp_high / CHARGE_HIGH_FC),
               formula(NOISE_A_HIGH, NOISE_B_HIGH, NOISE_C_HIGH, cdet_of(index), amp_high / CHARGE_HIGH_FC));
    for (int index = 0; index < CDET_COUNT; index++)
      $display("low %0.0f %.1f %.1f", cdet_of(index),
               enc(sum_low[index], squares_low[index], PULSES, amp_low / CHARGE_LOW_FC),
               formula(NOISE_A_LOW, NOISE_B_LOW, NOISE_C_LOW, cdet_of(index), amp_low / CHARGE_LOW_FC));
    $finish;
  end

endmodule
