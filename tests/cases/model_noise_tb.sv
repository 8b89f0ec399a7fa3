// Hand-written test input: output noise of the model on a quiet stretch, both ranges

`timescale 1ns/1ps

module model_noise_tb;

  parameter int SEED = 7;
  parameter real CDET_PF = 10.0;
  localparam real STEP_NS = 0.25;
  localparam real SKIP_NS = 2000.0;
  parameter real RUN_NS = 32000.0;

  `include "pavcsa_params.svh"

  real iin = 0.0;
  logic range_high = 1'b1;
  logic range_low = 1'b0;
  real outp_high;
  real outn_high;
  real outp_low;
  real outn_low;

  pavcsa_model #(.CDET_PF(CDET_PF), .SEED(SEED), .NOISE(1)) high
    (.iin(iin), .range(range_high), .outp(outp_high), .outn(outn_high),
     .th(8'd0), .en(1'b0), .hit());
  pavcsa_model #(.CDET_PF(CDET_PF), .SEED(SEED + 1), .NOISE(1)) low
    (.iin(iin), .range(range_low), .outp(outp_low), .outn(outn_low),
     .th(8'd0), .en(1'b0), .hit());

  initial begin
    real sum_high;
    real squares_high;
    real sum_low;
    real squares_low;
    real checksum;
    real mean;
    int count;

    sum_high = 0.0;
    squares_high = 0.0;
    sum_low = 0.0;
    squares_low = 0.0;
    checksum = 0.0;
    count = 0;

    // read half a step after each model update
    $display("model_noise_tb: quiet run of %0.0f ns, seed %0d, %0.1f pF", RUN_NS, SEED, CDET_PF);
    #(SKIP_NS + STEP_NS / 2.0);
    while ($realtime < RUN_NS) begin
      sum_high += outp_high - outn_high;
      squares_high += (outp_high - outn_high) ** 2;
      sum_low += outp_low - outn_low;
      squares_low += (outp_low - outn_low) ** 2;
      checksum += (count % 7 + 1) * (outp_high - outn_high + 3.0 * (outp_low - outn_low));
      count++;
      #(STEP_NS);
    end

    mean = sum_high / count;
    $display("rms_high_mv = %.6g", 1000.0 * $sqrt(squares_high / count - mean * mean));
    $display("formula_high_mv = %.6g", $sqrt(NOISE_A_HIGH + NOISE_B_HIGH * CDET_PF + NOISE_C_HIGH * CDET_PF ** 2));
    mean = sum_low / count;
    $display("rms_low_mv = %.6g", 1000.0 * $sqrt(squares_low / count - mean * mean));
    $display("formula_low_mv = %.6g", $sqrt(NOISE_A_LOW + NOISE_B_LOW * CDET_PF + NOISE_C_LOW * CDET_PF ** 2));
    $display("samples = %0d", count);
    $display("checksum = %.17g", checksum);
    $finish;
  end

endmodule
