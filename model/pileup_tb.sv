// pavcsa model pile-up record

`timescale 1ns/1ps

module pileup_tb;

  // A 2 ns step keeps the run inside two minutes. The model's step is exact for an input
  // held over it, and every reading is taken on the same grid as the isolated pulse.
  parameter real STEP_NS = 2.0;
  parameter int SEED = 5;
  localparam int RATES = 6;
  localparam int PULSES = 500;
  localparam real CHARGE_HIGH_FC = 41.25;
  localparam real CHARGE_LOW_FC = 10.0;
  localparam real HIGH_AT_NS = 2000.0;
  localparam real LOW_AT_NS = 8000.0;
  localparam real TRAIN_NS = 15000.0;
  localparam real QUIET_NS = 20000.0;
  localparam real RECORD_NS = 12000.0;

  // Gaps longer than 3 us are cut to 3 us, which keeps the low rates inside the run time.
  // The isolated pulse is checked to be back within 0.01% of its amplitude by then.
  localparam real GAP_CUT_NS = 3000.0;

  function automatic real rate_of(input int index);
    case (index)
      0: return 1.0e4;
      1: return 1.0e5;
      2: return 3.0e5;
      3: return 1.0e6;
      4: return 3.0e6;
      default: return 1.0e7;
    endcase
  endfunction

  real iin;
  real iin_low;
  logic range_high = 1'b1;
  logic range_low = 1'b0;
  real outp_high;
  real outn_high;
  real outp_low;
  real outn_low;
  real outp;
  real outn;
  bit record_low = 0;

  // scale the train to a quarter of the low range's full scale
  assign iin_low = iin * CHARGE_LOW_FC / CHARGE_HIGH_FC;

  pavcsa_model #(.STEP_NS(STEP_NS)) high
    (.iin(iin), .range(range_high), .outp(outp_high), .outn(outn_high),
     .th(8'd0), .en(1'b0), .hit());
  pavcsa_model #(.STEP_NS(STEP_NS)) low
    (.iin(iin_low), .range(range_low), .outp(outp_low), .outn(outn_low),
     .th(8'd0), .en(1'b0), .hit());

  // record the high channel's isolated pulse, then the low one's
  assign outp = record_low ? outp_low : outp_high;
  assign outn = record_low ? outn_low : outn_high;

  `include "pavcsa_bench.svh"

  // train
  real block_at [0:RATES];
  int pulse_block [0:PULSES_MAX - 1];
  int train_first;
  int read_tick_high = -1;
  int read_tick_low = -1;
  real amp_high;
  real amp_low;

  // baseline and readings per block
  real base_high [0:RATES - 1];
  real base_low [0:RATES - 1];
  int base_count [0:RATES - 1];
  int read_high [0:RATES - 1];
  int read_low [0:RATES - 1];
  int over_1pct_high [0:RATES - 1];
  int over_1pct_low [0:RATES - 1];
  int over_10pct_high [0:RATES - 1];
  int over_10pct_low [0:RATES - 1];
  real shift_high [0:RATES - 1];
  real shift_low [0:RATES - 1];
  int next_high = 0;
  int next_low = 0;
  int base_block = 0;

  // uniform draw in (0, 1]
  int seed_state = SEED;
  function automatic real uniform();
    return ($unsigned($random(seed_state)) + 1.0) / 4294967296.0;
  endfunction

  // count one reading against its block's baseline
  task automatic tally(input real value, input real base, input real amplitude,
                       inout int count, inout int over_1pct, inout int over_10pct, inout real shift);
    real deviation;
    deviation = (value - base) / amplitude - 1.0;
    count++;
    shift += deviation;
    if (deviation > 0.01 || deviation < -0.01) over_1pct++;
    if (deviation > 0.1 || deviation < -0.1) over_10pct++;
  endtask

  always @(sampled) begin
    int block;

    // average the microsecond before each block
    if (base_block < RATES && tick >= index_of(block_at[base_block])) base_block++;
    if (base_block < RATES && tick >= index_of(block_at[base_block] - 1000.0)) begin
      base_high[base_block] += outp_high - outn_high;
      base_low[base_block] += outp_low - outn_low;
      base_count[base_block]++;
    end

    // read at the isolated pulse's peaking time
    if (read_tick_high >= 0)
      while (next_high < pulse_count && index_of(pulse_at[next_high]) + read_tick_high == tick) begin
        block = pulse_block[next_high];
        tally(outp_high - outn_high, base_high[block] / base_count[block], amp_high,
              read_high[block], over_1pct_high[block], over_10pct_high[block], shift_high[block]);
        next_high++;
      end
    if (read_tick_low >= 0)
      while (next_low < pulse_count && index_of(pulse_at[next_low]) + read_tick_low == tick) begin
        block = pulse_block[next_low];
        tally(outp_low - outn_low, base_low[block] / base_count[block], amp_low,
              read_low[block], over_1pct_low[block], over_10pct_low[block], shift_low[block]);
        next_low++;
      end
  end

  initial begin
    real now;
    real base_high_isolated;
    real base_low_isolated;
    real tp_high;
    real tp_low;
    real residue_high;
    real residue_low;
    bit found_high;
    bit found_low;
    bit found_residue_high;
    bit found_residue_low;

    // clear the counts
    for (int block = 0; block < RATES; block++) begin
      base_high[block] = 0.0;
      base_low[block] = 0.0;
      base_count[block] = 0;
      read_high[block] = 0;
      read_low[block] = 0;
      over_1pct_high[block] = 0;
      over_1pct_low[block] = 0;
      over_10pct_high[block] = 0;
      over_10pct_low[block] = 0;
      shift_high[block] = 0.0;
      shift_low[block] = 0.0;
    end

    // queue the isolated pulses
    pulse(HIGH_AT_NS, CHARGE_HIGH_FC);
    pulse(LOW_AT_NS, CHARGE_HIGH_FC);
    train_first = pulse_count;

    // queue Poisson trains on the step grid, slowest rate first
    now = TRAIN_NS;
    for (int block = 0; block < RATES; block++) begin
      block_at[block] = now;
      for (int index = 0; index < PULSES; index++) begin
        pulse_block[pulse_count] = block;
        pulse(index_of(now) * STEP_NS, CHARGE_HIGH_FC);
        now += rate_gap(rate_of(block));
      end
      now += QUIET_NS;
    end
    block_at[RATES] = now;

    $display("pileup_tb: isolated pulses, %0.2f fC high range and %0.2f fC low range", CHARGE_HIGH_FC,
             CHARGE_LOW_FC);
    run_to(LOW_AT_NS - 2000.0);
    record_low = 1;
    run_to(RECORD_NS);

    // measure the isolated pulses and what is left of them at the cut
    measure_pulse(HIGH_AT_NS, base_high_isolated, amp_high, tp_high, found_high);
    largest_deviation(HIGH_AT_NS + GAP_CUT_NS - 10.0, HIGH_AT_NS + GAP_CUT_NS + 10.0, base_high_isolated,
                      residue_high, found_residue_high);
    measure_pulse(LOW_AT_NS, base_low_isolated, amp_low, tp_low, found_low);
    largest_deviation(LOW_AT_NS + GAP_CUT_NS - 10.0, LOW_AT_NS + GAP_CUT_NS + 10.0, base_low_isolated,
                      residue_low, found_residue_low);
    if (!found_high || !found_low || !found_residue_high || !found_residue_low)
      $fatal(1, "Error: an isolated pulse could not be measured");
    if (residue_high > 1.0e-4 * amp_high || residue_low > 1.0e-4 * amp_low)
      $fatal(1, "Error: an isolated pulse is not back within 0.01%% after %0.0f ns, lengthen GAP_CUT_NS",
             GAP_CUT_NS);

    // read the isolated amplitude on the grid, as every pulse of the train will be
    read_tick_high = index_of(tp_high);
    read_tick_low = index_of(tp_low);
    amp_high = wave[index_of(HIGH_AT_NS) + read_tick_high] - base_high_isolated;
    amp_low = wave[index_of(LOW_AT_NS) + read_tick_low] - base_low_isolated;
    next_high = train_first;
    next_low = train_first;
    $display("pileup_tb: peaking time %0.1f ns high, %0.1f ns low, read on a %0.1f ns grid", tp_high, tp_low,
             STEP_NS);

    // run the trains
    for (int block = 0; block < RATES; block++) begin
      $display("pileup_tb: %0d pulses at %0.0e per second from %0.1f us", PULSES, rate_of(block),
               block_at[block] / 1000.0);
      run_to(block_at[block + 1]);
    end

    // print the table
    $display("range rate_per_s pulses share_off_1pct share_off_10pct mean_shift_pct");
    for (int block = 0; block < RATES; block++) begin
      if (read_high[block] != PULSES || read_low[block] != PULSES || base_count[block] == 0)
        $fatal(1, "Error: %0d and %0d of %0d pulses were read at %0.0e per second", read_high[block],
               read_low[block], PULSES, rate_of(block));
      $display("high %0.0e %0d %.4f %.4f %.4f", rate_of(block), PULSES, real'(over_1pct_high[block]) / PULSES,
               real'(over_10pct_high[block]) / PULSES, 100.0 * shift_high[block] / PULSES);
    end
    for (int block = 0; block < RATES; block++)
      $display("low %0.0e %0d %.4f %.4f %.4f", rate_of(block), PULSES, real'(over_1pct_low[block]) / PULSES,
               real'(over_10pct_low[block]) / PULSES, 100.0 * shift_low[block] / PULSES);
    $finish;
  end

  // exponential gap of a Poisson train, cut as above
  function automatic real rate_gap(input real rate);
    real gap;
    gap = -1.0e9 / rate * $ln(uniform());
    return gap > GAP_CUT_NS ? GAP_CUT_NS : gap;
  endfunction

endmodule
