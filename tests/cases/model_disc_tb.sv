// Hand-written test input: the model's discriminator on known ramps

`timescale 1ns/1ps

module model_disc_tb;

  localparam real STEP_NS = 0.25;
  localparam real SLOW_MV_NS = 0.01;
  localparam real FAST_MV_NS = 10.0;

  `include "pavcsa_params.svh"

  real vdiff = 0.0;
  logic known = 1'b1;
  logic [7:0] th = 8'd40;
  logic en = 1'b1;
  logic hit;
  logic hit_offset;
  logic hit_low_code;

  int rises = 0;
  real rise_at = 0.0;
  real fall_at = 0.0;
  real rise_mv = 0.0;
  real fall_mv = 0.0;
  real offset_rise_mv = 0.0;

  pavcsa_disc #(.STEP_NS(STEP_NS)) disc (.vdiff(vdiff), .known(known), .th(th), .en(en), .hit(hit));
  pavcsa_disc #(.STEP_NS(STEP_NS), .OFFSET_MV(5.0)) shifted
    (.vdiff(vdiff), .known(known), .th(th), .en(en), .hit(hit_offset));

  // a threshold below a constant output, with every pin fixed from time 0
  pavcsa_disc #(.STEP_NS(STEP_NS)) fixed
    (.vdiff(0.0), .known(1'b1), .th(8'd0), .en(1'b1), .hit(hit_low_code));

  always @(posedge hit) begin
    rises++;
    rise_at = $realtime;
    rise_mv = vdiff * 1.0e3;
  end

  always @(posedge hit_offset)
    offset_rise_mv = vdiff * 1.0e3;

  always @(negedge hit) begin
    fall_at = $realtime;
    fall_mv = vdiff * 1.0e3;
  end

  // move vdiff on the step grid in a straight line to to_mv at rate mv_ns
  task automatic ramp(input real to_mv, input real mv_ns);
    real from_mv;
    real start_ns;
    real length_ns;
    from_mv = vdiff * 1.0e3;
    start_ns = $realtime;
    length_ns = (to_mv > from_mv ? to_mv - from_mv : from_mv - to_mv) / mv_ns;
    while ($realtime - start_ns < length_ns) begin
      #(STEP_NS);
      if ($realtime - start_ns >= length_ns)
        vdiff = to_mv * 1.0e-3;
      else
        vdiff = (from_mv + (to_mv - from_mv) * ($realtime - start_ns) / length_ns) * 1.0e-3;
    end
  endtask

  task automatic hold(input real length_ns);
    #(length_ns);
  endtask

  function automatic real threshold_mv(input int code);
    return DISC_TRIP40_MV + (code - 40) * DISC_LSB_MV;
  endfunction

  initial begin
    real crossing;
    real start_ns;
    int earlier;

    // a fixed output above the threshold from time 0
    #(DISC_DELAY_NS / 2.0);
    $display("fixed_early_hit = %b", hit_low_code);
    #(DISC_DELAY_NS);
    $display("fixed_late_hit = %b", hit_low_code);

    // Slow ramps at codes 40 and 140, read at the edges of hit, where the delay has
    // added 0.01 mV for each ns.
    $display("model_disc_tb: slow ramps at codes 40 and 140");
    vdiff = -20.0e-3;
    hold(100.0);
    ramp(20.0, SLOW_MV_NS);
    hold(100.0);
    $display("rise40_mv = %.6g", rise_mv);
    $display("offset_rise40_mv = %.6g", offset_rise_mv);
    ramp(-20.0, SLOW_MV_NS);
    hold(100.0);
    th = 8'd140;
    vdiff = 170.0e-3;
    hold(100.0);
    ramp(215.0, SLOW_MV_NS);
    hold(100.0);
    $display("rise140_mv = %.6g", rise_mv);
    ramp(170.0, SLOW_MV_NS);
    hold(100.0);
    $display("fall140_mv = %.6g", fall_mv);
    $display("slow_rises = %0d", rises);

    // fast ramps through the threshold at code 50, both ways
    $display("model_disc_tb: fast ramps at code 50");
    th = 8'd50;
    vdiff = -20.0e-3;
    hold(100.0);
    start_ns = $realtime;
    ramp(200.0, FAST_MV_NS);
    hold(100.0);
    crossing = start_ns + (threshold_mv(50) + 20.0) / FAST_MV_NS;
    $display("rise_delay_ns = %.6g", rise_at - crossing);
    start_ns = $realtime;
    ramp(-20.0, FAST_MV_NS);
    hold(100.0);
    crossing = start_ns + (200.0 - threshold_mv(50) + DISC_HYST_MV) / FAST_MV_NS;
    $display("fall_delay_ns = %.6g", fall_at - crossing);

    // a wobble inside the hysteresis fires once
    $display("model_disc_tb: wobble inside the hysteresis");
    earlier = rises;
    repeat (5) begin
      ramp(threshold_mv(50) + 1.0, FAST_MV_NS);
      hold(50.0);
      ramp(threshold_mv(50) - DISC_HYST_MV + 0.5, FAST_MV_NS);
      hold(50.0);
    end
    $display("wobble_rises = %0d", rises - earlier);
    ramp(-20.0, FAST_MV_NS);
    hold(100.0);

    // en low holds hit low, and hit follows at once when en rises
    $display("model_disc_tb: en low over a crossing");
    en = 1'b0;
    hold(10.0);
    earlier = rises;
    ramp(200.0, FAST_MV_NS);
    hold(100.0);
    $display("disabled_rises = %0d", rises - earlier);
    $display("disabled_hit = %0d", hit);
    en = 1'b1;
    #0.001;
    $display("enabled_hit = %0d", hit);

    // unknown pins
    th = 8'b0011_0x10;
    #0.001;
    $display("th_unknown_hit = %b", hit);
    th = 8'd50;
    en = 1'bz;
    #0.001;
    $display("en_unknown_hit = %b", hit);
    en = 1'b1;
    known = 1'b0;
    #0.001;
    $display("range_unknown_hit = %b", hit);
    known = 1'b1;
    #0.001;
    $display("known_again_hit = %b", hit);
    $finish;
  end

endmodule
