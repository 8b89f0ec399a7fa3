// pavcsa model noise hit-rate record

`timescale 1ns/1ps

// Response of a quiet channel to 1 fC held over one step, which is also the spectrum of the
// model's white noise by Parseval. It gives the rms per fC and Rice's zero-crossing rate.
module hits_probe #(
  parameter real STEP_NS = 2.0,
  parameter bit HIGH = 1,
  parameter real LENGTH_NS = 20000.0
) (
  output real nu0_mhz,
  output bit done
);

  localparam real PI = 3.141592653589793;
  localparam real START_NS = 1000.0;

  real iin = 0.0;
  real outp;
  real outn;

  pavcsa_model #(.CDET_PF(10.0), .STEP_NS(STEP_NS)) channel
    (.iin(iin), .range(HIGH), .th(8'd0), .en(1'b0), .outp(outp), .outn(outn), .hit());

  initial begin
    real base;
    real previous;
    real response;
    real squares;
    real slopes;

    done = 0;
    nu0_mhz = 0.0;

    // one step of charge on the step grid, read half a step after each update
    #(STEP_NS * $rtoi(START_NS / STEP_NS) - STEP_NS / 2.0);
    base = outp - outn;
    #(STEP_NS / 2.0);
    iin = 1.0e-6 / STEP_NS;
    #(STEP_NS);
    iin = 0.0;
    previous = 0.0;
    squares = 0.0;
    slopes = 0.0;
    repeat ($rtoi(LENGTH_NS / STEP_NS)) begin
      #(STEP_NS / 2.0);
      response = outp - outn - base;
      squares += response ** 2;
      slopes += (response - previous) ** 2;
      previous = response;
      #(STEP_NS / 2.0);
    end

    // stop the probe, which would otherwise cost as much as a noisy channel
    disable channel.run;
    if (!(squares > 0.0 && slopes > 0.0 && previous ** 2 < 1.0e-6 * squares))
      $fatal(1, "Error: the %s range's probe has no response, or one that has not died away",
             HIGH ? "high" : "low");
    nu0_mhz = 1.0e3 * $sqrt(slopes / squares) / (2.0 * PI * STEP_NS);
    done = 1;
  end

endmodule

module hits_tb;

  // The model steps exactly for an input held over a step, so each noise sample is held
  // for the 4 ns step. That rolls the white charge off as sinc^2 (by 0.1% at 4 MHz), and
  // the probes take the record's spectrum with it, so nu0 reads a few tenths of a percent
  // below its value at 0.25 ns. The discriminator sees samples 4 ns apart and can miss
  // an excursion above its threshold that is shorter than a step.
  parameter real STEP_NS = 4.0;
  parameter real RECORD_NS = 24.0e6;
  parameter int SEED = 17;
  localparam real SETTLE_NS = 20000.0;
  localparam real CDET_PF = 10.0;
  localparam real FINE_STEP_NS = 0.25;
  localparam int LEVELS = 7;
  localparam real CHECKED_COUNT = 20.0;
  localparam real PI = 3.141592653589793;

  `include "pavcsa_params.svh"

  function automatic real sigma_mv(input bit high);
    return high ? $sqrt(NOISE_A_HIGH + NOISE_B_HIGH * CDET_PF + NOISE_C_HIGH * CDET_PF ** 2) :
                  $sqrt(NOISE_A_LOW + NOISE_B_LOW * CDET_PF + NOISE_C_LOW * CDET_PF ** 2);
  endfunction

  function automatic string range_name(input bit high);
    return high ? "high" : "low";
  endfunction

  function automatic real times_sigma(input int level);
    return 3.0 + 0.5 * level;
  endfunction

  function automatic real level_mv(input bit high, input int level);
    return (high ? BASE_HIGH_MV : BASE_LOW_MV) + times_sigma(level) * sigma_mv(high);
  endfunction

  // Each level takes the nearest code and makes up the rest, under half an LSB, as the
  // channel's own comparator offset.
  function automatic int code_of(input bit high, input int level);
    return 40 + $rtoi($floor((level_mv(high, level) - DISC_TRIP40_MV) / DISC_LSB_MV + 0.5));
  endfunction

  function automatic real offset_of(input bit high, input int level);
    return level_mv(high, level) - DISC_TRIP40_MV - (code_of(high, level) - 40) * DISC_LSB_MV;
  endfunction

  // P(N <= count) for a Poisson count of this mean
  function automatic real poisson_at_most(input int count, input real mean);
    real log_term;
    real sum;
    if (mean <= 0.0)
      return 1.0;
    log_term = -mean;
    sum = $exp(log_term);
    for (int k = 1; k <= count; k++) begin
      log_term += $ln(mean) - $ln(k);
      sum += $exp(log_term);
    end
    return sum;
  endfunction

  // Exact (Garwood) 95% interval of a Poisson mean from one count, by bisection.
  function automatic real poisson_bound(input int count, input bit upper);
    real low;
    real high;
    real middle;
    if (!upper && count == 0)
      return 0.0;
    low = 0.0;
    high = count + 10.0 * $sqrt(count + 1.0) + 10.0;
    repeat (80) begin
      middle = (low + high) / 2.0;
      if (upper ? poisson_at_most(count, middle) > 0.025 : poisson_at_most(count - 1, middle) > 0.975)
        low = middle;
      else
        high = middle;
    end
    return (low + high) / 2.0;
  endfunction

  real zero = 0.0;
  bit counting = 0;

  // probes at the record's step and at a fine one, for each range
  real nu0_mhz [0:1];
  real nu0_fine_mhz [0:1];
  bit probed [0:1];
  bit probed_fine [0:1];
  hits_probe #(.STEP_NS(STEP_NS), .HIGH(1)) probe_high (.nu0_mhz(nu0_mhz[1]), .done(probed[1]));
  hits_probe #(.STEP_NS(STEP_NS), .HIGH(0)) probe_low (.nu0_mhz(nu0_mhz[0]), .done(probed[0]));
  hits_probe #(.STEP_NS(FINE_STEP_NS), .HIGH(1)) fine_high (.nu0_mhz(nu0_fine_mhz[1]), .done(probed_fine[1]));
  hits_probe #(.STEP_NS(FINE_STEP_NS), .HIGH(0)) fine_low (.nu0_mhz(nu0_fine_mhz[0]), .done(probed_fine[0]));

  // A noisy channel per range with its own hit at the first level. Every other level
  // watches the same outputs through its own copy of the model's discriminator, which
  // costs a comparison a step where a channel of its own would cost a whole model.
  for (genvar range_index = 0; range_index < 2; range_index++) begin : ranges
    localparam bit HIGH = range_index == 1;
    real outp;
    real outn;
    real vdiff;
    wire [LEVELS - 1:0] hit;
    int rises [0:LEVELS - 1];
    real high_ns [0:LEVELS - 1];
    real rose_at [0:LEVELS - 1];
    int steps = 0;
    real sum = 0.0;
    real squares = 0.0;

    // Watch the model's own differential output, which changes once a step, where
    // outp - outn would change twice and pass through a value between the two.
    assign vdiff = channel.vdiff;

    pavcsa_model #(.CDET_PF(CDET_PF), .SEED(SEED + range_index), .NOISE(1), .STEP_NS(STEP_NS),
                   .TRIP_OFFSET_MV(offset_of(HIGH, 0))) channel
      (.iin(zero), .range(HIGH), .th(8'(code_of(HIGH, 0))), .en(1'b1), .outp(outp), .outn(outn), .hit(hit[0]));

    for (genvar level = 0; level < LEVELS; level++) begin : levels
      if (level > 0) begin : watch
        pavcsa_disc #(.STEP_NS(STEP_NS), .OFFSET_MV(offset_of(HIGH, level))) disc
          (.vdiff(vdiff), .known(1'b1), .th(8'(code_of(HIGH, level))), .en(1'b1), .hit(hit[level]));
      end

      initial begin
        rises[level] = 0;
        high_ns[level] = 0.0;
        rose_at[level] = 0.0;
      end

      // count the rises, and the time that hit spends high
      always @(posedge hit[level]) begin
        if (counting) rises[level]++;
        rose_at[level] = $realtime;
      end

      always @(negedge hit[level])
        if (counting)
          high_ns[level] += $realtime - (rose_at[level] > SETTLE_NS ? rose_at[level] : SETTLE_NS);
    end

    // the record's own rms, as a check on the formula
    initial begin
      #(SETTLE_NS + STEP_NS / 2.0);
      forever begin
        if (counting) begin
          steps++;
          sum += vdiff;
          squares += vdiff ** 2;
        end
        #(STEP_NS);
      end
    end
  end

  // print one range's table
  task automatic report(input bit high, inout string summary);
    int count;
    real rice;
    real counted_s;
    real share;
    real needed_s;
    string verdict;
    string checked;
    string unchecked;
    real shortest_s;
    counted_s = RECORD_NS * 1.0e-9;
    checked = "";
    unchecked = "";
    shortest_s = 0.0;
    for (int level = 0; level < LEVELS; level++) begin
      count = high ? ranges[1].rises[level] : ranges[0].rises[level];
      share = (high ? ranges[1].high_ns[level] : ranges[0].high_ns[level]) / RECORD_NS;
      rice = nu0_mhz[high] * 1.0e6 * $exp(-(times_sigma(level) ** 2) / 2.0) * counted_s;
      if (rice < CHECKED_COUNT)
        verdict = "too_short";
      else if (rice >= poisson_bound(count, 0) && rice <= poisson_bound(count, 1))
        verdict = "agrees";
      else
        verdict = "differs";
      needed_s = CHECKED_COUNT / rice * counted_s;
      $display("%s %.1f %.3f %0d %0d %.4g %.4g %.4g %.3g %.3g %s", range_name(high), times_sigma(level),
               level_mv(high, level), code_of(high, level), count, rice, poisson_bound(count, 0),
               poisson_bound(count, 1), share, needed_s, verdict);
      if (rice >= CHECKED_COUNT)
        checked = {checked, $sformatf(" %.1f", times_sigma(level))};
      else begin
        unchecked = {unchecked, $sformatf(" %.1f", times_sigma(level))};
        if (shortest_s == 0.0) shortest_s = needed_s;
      end
    end
    if (checked == "")
      checked = " none of the";
    summary = {summary, $sformatf("hits_tb: %s range, checked at%s times the rms", range_name(high), checked)};
    if (unchecked != "")
      summary = {summary, $sformatf(", too short at%s, which need %.3g to %.3g s of record\n", unchecked,
                                    shortest_s, needed_s)};
    else
      summary = {summary, "\n"};
  endtask

  initial begin
    real rms;
    real mean;
    string summary;

    $display("hits_tb: noise only, %0.0f pF, %0.1f ns step, %0.1f ms counted after %0.0f us, seed %0d", CDET_PF,
             STEP_NS, RECORD_NS * 1.0e-6, SETTLE_NS * 1.0e-3, SEED);
    for (int high = 1; high >= 0; high--)
      for (int level = 0; level < LEVELS; level++)
        if (code_of(high, level) < 0 || code_of(high, level) > 255)
          $fatal(1, "Error: %0.3f mV needs code %0d, outside 0 to 255", level_mv(high, level), code_of(high, level));

    // wait for the probes, then count
    wait (probed[0] && probed[1] && probed_fine[0] && probed_fine[1]);
    for (int high = 1; high >= 0; high--)
      $display("hits_tb: %s range, rms %.4g mV, Rice's nu0 %.4g MHz at the %0.1f ns step and %.4g MHz at %0.2f ns, hysteresis %.2f rms",
               range_name(high), sigma_mv(high), nu0_mhz[high], STEP_NS, nu0_fine_mhz[high], FINE_STEP_NS,
               DISC_HYST_MV / sigma_mv(high));
    run_until(SETTLE_NS);
    counting = 1;
    for (int part = 1; part <= 4; part++) begin
      run_until(SETTLE_NS + part * RECORD_NS / 4.0);
      $display("hits_tb: %0.1f ms counted", part * RECORD_NS * 0.25e-6);
    end
    counting = 0;

    // the record's own rms beside the formula
    for (int high = 1; high >= 0; high--) begin
      mean = (high ? ranges[1].sum : ranges[0].sum) / (high ? ranges[1].steps : ranges[0].steps);
      rms = $sqrt((high ? ranges[1].squares : ranges[0].squares) / (high ? ranges[1].steps : ranges[0].steps) -
                  mean ** 2);
      $display("hits_tb: %s range, record rms %.4g mV against %.4g mV", range_name(high), rms * 1.0e3,
               sigma_mv(high));
    end

    // Rice's count is checked where the record expects at least 20 hits, where a factor
    // of 2 lies outside the count's 95% interval. record_needed_s is the length that
    // would expect 20.
    summary = "";
    $display("range level_rms threshold_mv code hits rice low_95 high_95 share_high record_needed_s verdict");
    report(1, summary);
    report(0, summary);
    $write("%s", summary);
    $finish;
  end

  task automatic run_until(input real time_ns);
    if (time_ns > $realtime)
      #(time_ns - $realtime);
  endtask

endmodule
