// pavcsa channel model

`timescale 1ns/1ps

module pavcsa_model #(
  parameter real CDET_PF = 5.0,
  parameter int SEED = 1,
  parameter bit NOISE = 0,
  parameter real STEP_NS = 0.25,
  parameter real TRIP_OFFSET_MV = 0.0
) (
  input real iin,
  input logic range,
  input logic [7:0] th,
  input logic en,
  output real outp,
  output real outn,
  output logic hit
);

  `include "pavcsa_params.svh"

  localparam real PI = 3.141592653589793;
  localparam int LOW = 0;
  localparam int HIGH = 1;

  // state vector, then the two inputs held over a step
  localparam int FEEDBACK = 0;
  localparam int TAIL = 1;
  localparam int SHAPER1 = 2;
  localparam int LAG = 3;
  localparam int SHAPER2 = 4;
  localparam int SHAPER2_SLOPE = 5;
  localparam int CURRENT = 6;
  localparam int BASE = 7;

  // parameter sets, indexed by the pin value
  real core_gain [0:1];
  real core_rise [0:1];
  real core_decay [0:1];
  real core_residue [0:1];
  real baseline [0:1];
  real noise_charge [0:1];
  real switch_charge [0:1];
  real switch_per_mv [0:1];
  real csa_gain [0:1];
  real csa_decay [0:1];

  // CSA output step left from earlier charge, in mV, which sets part of a range change's charge
  real residual;

  real state [0:5];
  real transition [0:1][0:47];
  real active [0:47];

  // matrix exponential work space
  real generator [0:7][0:7];
  real series [0:7][0:7];
  real term [0:7][0:7];
  real product [0:7][0:7];

  real vdiff;
  real not_a_number;
  int seed_state;
  int set;
  bit started;

  wire known = range === 1'b0 || range === 1'b1;

  // The outputs follow the pin at once, and an unknown pin gives NaN without touching the state.
  assign outp = known ? CM_V + vdiff / 2.0 : not_a_number;
  assign outn = known ? CM_V - vdiff / 2.0 : not_a_number;

  // discriminator on the differential output
  pavcsa_disc #(.STEP_NS(STEP_NS), .OFFSET_MV(TRIP_OFFSET_MV)) disc
    (.vdiff(vdiff), .known(known), .th(th), .en(en), .hit(hit));

  // slope of one state, one case per equation
  function automatic real rate(input int set_index, input int row, input real feedback, input real tail,
                               input real shaper1, input real lag, input real shaper2,
                               input real shaper2_slope, input real current, input real base);
    real wn;
    real charge_in;
    wn = 2.0 * PI * S2_FN_MHZ * 1.0e-3;
    charge_in = core_gain[set_index] * (feedback + tail);
    case (row)
      FEEDBACK: return (current - feedback) / core_rise[set_index];
      TAIL: return (core_residue[set_index] * feedback - tail) / core_decay[set_index];
      SHAPER1: return -shaper1 / S1_DECAY_NS + S1_GAIN_MV_FC * 1.0e-3 * charge_in;
      // Both shapers' loop lags act as one real pole of their sum, because each
      // is a few ns against a 70 ns pulse.
      LAG: return (shaper1 + base / S2_GAIN - lag) / (S1_LAG_NS + S2_LAG_NS);
      SHAPER2: return shaper2_slope;
      default: return S2_GAIN * wn * wn * lag - 2.0 * S2_ZETA * wn * shaper2_slope - wn * wn * shaper2;
    endcase
  endfunction

  function automatic real unit(input int index, input int column);
    return index == column ? 1.0 : 0.0;
  endfunction

  // product = term * generator
  task automatic multiply_term;
    for (int row = 0; row < 8; row++)
      for (int column = 0; column < 8; column++) begin
        product[row][column] = 0.0;
        for (int k = 0; k < 8; k++)
          product[row][column] += term[row][k] * generator[k][column];
      end
  endtask

  // series = series * series
  task automatic square_series;
    for (int row = 0; row < 8; row++)
      for (int column = 0; column < 8; column++) begin
        product[row][column] = 0.0;
        for (int k = 0; k < 8; k++)
          product[row][column] += series[row][k] * series[k][column];
      end
    for (int row = 0; row < 8; row++)
      for (int column = 0; column < 8; column++)
        series[row][column] = product[row][column];
  endtask

  // Step the equations exactly for inputs held over one step, through exp(M*STEP_NS) of
  // the augmented matrix. Poles far faster than the step stay stable this way, where
  // Runge-Kutta would not (the known-answer test uses 1 ps poles).
  task automatic build_transition(input int set_index);
    real norm;
    real row_sum;
    int squarings;

    // probe the equations column by column
    for (int column = 0; column < 8; column++)
      for (int row = 0; row < 8; row++)
        generator[row][column] = row >= 6 ? 0.0 :
          STEP_NS * rate(set_index, row, unit(0, column), unit(1, column), unit(2, column), unit(3, column),
                         unit(4, column), unit(5, column), unit(6, column), unit(7, column));

    // scale down to a norm below 0.5
    norm = 0.0;
    for (int row = 0; row < 8; row++) begin
      row_sum = 0.0;
      for (int column = 0; column < 8; column++)
        row_sum += generator[row][column] < 0.0 ? -generator[row][column] : generator[row][column];
      if (row_sum > norm) norm = row_sum;
    end
    squarings = 0;
    while (norm > 0.5) begin
      norm /= 2.0;
      squarings++;
    end
    for (int row = 0; row < 8; row++)
      for (int column = 0; column < 8; column++)
        generator[row][column] /= 2.0 ** squarings;

    // sum the Taylor series
    for (int row = 0; row < 8; row++)
      for (int column = 0; column < 8; column++) begin
        series[row][column] = unit(row, column);
        term[row][column] = unit(row, column);
      end
    for (int order = 1; order <= 18; order++) begin
      multiply_term();
      for (int row = 0; row < 8; row++)
        for (int column = 0; column < 8; column++) begin
          term[row][column] = product[row][column] / order;
          series[row][column] += term[row][column];
        end
    end

    // square back up
    repeat (squarings) square_series();

    // keep the state rows
    for (int row = 0; row < 6; row++)
      for (int column = 0; column < 8; column++) begin
        transition[set_index][8 * row + column] = series[row][column];
        if (series[row][column] != series[row][column] || series[row][column] > 1.0e30 ||
            series[row][column] < -1.0e30)
          $fatal(1, "Error: the model's step is not a number for range %0d, check pavcsa_params.svh", set_index);
      end
  endtask

  // load the step of a range
  task automatic load(input int set_index);
    for (int index = 0; index < 48; index++)
      active[index] = transition[set_index][index];
  endtask

  // One exact step with the loaded range, shared by the channel and the noise sizing. The
  // rows are written out because indexed loops run several times slower in vvp.
  task automatic advance(input real current, input real base);
    real next [0:5];
    next[0] = active[0] * state[0] + active[1] * state[1] + active[2] * state[2] + active[3] * state[3] +
              active[4] * state[4] + active[5] * state[5] + active[6] * current + active[7] * base;
    next[1] = active[8] * state[0] + active[9] * state[1] + active[10] * state[2] + active[11] * state[3] +
              active[12] * state[4] + active[13] * state[5] + active[14] * current + active[15] * base;
    next[2] = active[16] * state[0] + active[17] * state[1] + active[18] * state[2] + active[19] * state[3] +
              active[20] * state[4] + active[21] * state[5] + active[22] * current + active[23] * base;
    next[3] = active[24] * state[0] + active[25] * state[1] + active[26] * state[2] + active[27] * state[3] +
              active[28] * state[4] + active[29] * state[5] + active[30] * current + active[31] * base;
    next[4] = active[32] * state[0] + active[33] * state[1] + active[34] * state[2] + active[35] * state[3] +
              active[36] * state[4] + active[37] * state[5] + active[38] * current + active[39] * base;
    next[5] = active[40] * state[0] + active[41] * state[1] + active[42] * state[2] + active[43] * state[3] +
              active[44] * state[4] + active[45] * state[5] + active[46] * current + active[47] * base;
    for (int row = 0; row < 6; row++)
      state[row] = next[row];
  endtask

  // settle a range at rest
  task automatic rest(input int set_index, input real base);
    load(set_index);
    for (int row = 0; row < 6; row++)
      state[row] = 0.0;
    state[LAG] = base / S2_GAIN;
    state[SHAPER2] = base;
  endtask

  // Box-Muller on the seeded generator
  function automatic real gaussian();
    real radius;
    real angle;
    radius = ($unsigned($random(seed_state)) + 1.0) / 4294967297.0;
    angle = $unsigned($random(seed_state)) / 4294967296.0;
    return $sqrt(-2.0 * $ln(radius)) * $cos(2.0 * PI * angle);
  endfunction

  // Size the charge noise of one range from the model's own response to 1 fC in one step,
  // so that the output rms is sqrt(A + B*Cdet + C*Cdet^2) mV.
  task automatic size_noise(input int set_index, input real a, input real b, input real c);
    real variance_mv2;
    real squares;
    real longest;
    longest = core_rise[set_index];
    if (core_decay[set_index] > longest) longest = core_decay[set_index];
    if (S1_DECAY_NS > longest) longest = S1_DECAY_NS;
    if (S1_LAG_NS + S2_LAG_NS > longest) longest = S1_LAG_NS + S2_LAG_NS;
    if (1.0e3 / (2.0 * PI * S2_FN_MHZ * S2_ZETA) > longest) longest = 1.0e3 / (2.0 * PI * S2_FN_MHZ * S2_ZETA);

    variance_mv2 = a + b * CDET_PF + c * CDET_PF * CDET_PF;
    if (!(variance_mv2 >= 0.0))
      $fatal(1, "Error: noise variance %g mV^2 for range %0d is negative", variance_mv2, set_index);

    rest(set_index, 0.0);
    advance(1.0 / STEP_NS, 0.0);
    squares = state[SHAPER2] ** 2;
    repeat ($rtoi((5.0 * longest + 1000.0) / STEP_NS)) begin
      advance(0.0, 0.0);
      squares += state[SHAPER2] ** 2;
    end
    if (!(squares > 0.0))
      $fatal(1, "Error: range %0d has no response to size its noise with", set_index);
    noise_charge[set_index] = $sqrt(variance_mv2) * 1.0e-3 / $sqrt(squares);
  endtask

  initial begin : run
    real current;
    real switch_current;
    logic sampled_range;

    not_a_number = $bitstoreal(64'h7FF8_0000_0000_0000);
    seed_state = SEED;

    // fill the parameter sets
    core_gain[HIGH] = CORE_GAIN_HIGH;
    core_gain[LOW] = CORE_GAIN_LOW;
    core_rise[HIGH] = CORE_RISE_HIGH_NS;
    core_rise[LOW] = CORE_RISE_LOW_NS;
    core_decay[HIGH] = CORE_DECAY_HIGH_NS;
    core_decay[LOW] = CORE_DECAY_LOW_NS;
    core_residue[HIGH] = CORE_RESIDUE_HIGH;
    core_residue[LOW] = CORE_RESIDUE_LOW;
    baseline[HIGH] = BASE_HIGH_MV * 1.0e-3;
    baseline[LOW] = BASE_LOW_MV * 1.0e-3;
    switch_charge[HIGH] = SWITCH_UP_FC;
    switch_charge[LOW] = SWITCH_DOWN_FC;
    switch_per_mv[HIGH] = SWITCH_UP_FC_MV;
    switch_per_mv[LOW] = SWITCH_DOWN_FC_MV;
    csa_gain[HIGH] = CSA_GAIN_HIGH_MV_FC;
    csa_gain[LOW] = CSA_GAIN_LOW_MV_FC;
    csa_decay[HIGH] = CSA_DECAY_HIGH_NS;
    csa_decay[LOW] = CSA_DECAY_LOW_NS;

    // check the time constants
    if (!(CORE_RISE_HIGH_NS > 0.0 && CORE_RISE_LOW_NS > 0.0 && CORE_DECAY_HIGH_NS > 0.0 &&
          CORE_DECAY_LOW_NS > 0.0 && CSA_DECAY_HIGH_NS > 0.0 && CSA_DECAY_LOW_NS > 0.0 && S1_DECAY_NS > 0.0 && S1_LAG_NS >= 0.0 && S2_LAG_NS > 0.0 && S2_FN_MHZ > 0.0 &&
          S2_ZETA > 0.0 && S2_GAIN != 0.0 && SWING_V > 0.0 && STEP_NS > 0.0))
      $fatal(1, "Error: pavcsa_params.svh holds a time constant, frequency or gain that is not positive");

    // build each range's step and noise
    build_transition(HIGH);
    build_transition(LOW);
    noise_charge[HIGH] = 0.0;
    noise_charge[LOW] = 0.0;
    if (NOISE) begin
      size_noise(HIGH, NOISE_A_HIGH, NOISE_B_HIGH, NOISE_C_HIGH);
      size_noise(LOW, NOISE_A_LOW, NOISE_B_LOW, NOISE_C_LOW);
    end

    // start at rest until the pin is known
    set = HIGH;
    started = 0;
    rest(set, baseline[set]);
    vdiff = state[SHAPER2];
    residual = 0.0;

    forever begin
      // Sample half-way through the step, so that no driver changing on the step grid races with it.
      #(STEP_NS / 2.0);
      current = iin * 1.0e6;
      sampled_range = range;

      // Follow the range pin. Its first known value is the power-up range and brings no charge.
      switch_current = 0.0;
      if (sampled_range === 1'b0 || sampled_range === 1'b1) begin
        if (!started) begin
          set = sampled_range;
          started = 1;
          rest(set, baseline[set]);
        end else if (sampled_range != set) begin
          set = sampled_range;
          load(set);
          switch_current = (switch_charge[set] + switch_per_mv[set] * residual) / STEP_NS;
        end
      end

      // CSA step left by the detector charge, exact for the current held over the step.
      // It is a voltage, so it carries across a range change unscaled.
      residual = residual * $exp(-STEP_NS / csa_decay[set]) +
                 csa_gain[set] * current * csa_decay[set] * (1.0 - $exp(-STEP_NS / csa_decay[set]));
      current += switch_current;

      // add the input charge noise
      if (NOISE)
        current += noise_charge[set] * gaussian() / STEP_NS;

      // step the channel
      #(STEP_NS / 2.0);
      advance(current, baseline[set]);

      // clip at the output swing
      vdiff = state[SHAPER2];
      if (vdiff > SWING_V) vdiff = SWING_V;
      if (vdiff < -SWING_V) vdiff = -SWING_V;
    end
  end

endmodule

// pavcsa discriminator model

module pavcsa_disc #(
  parameter real STEP_NS = 0.25,
  parameter real OFFSET_MV = 0.0
) (
  input real vdiff,
  input logic known,
  input logic [7:0] th,
  input logic en,
  output logic hit
);

  `include "pavcsa_params.svh"

  logic above = 1'b0;
  logic delayed = 1'b0;
  real last;
  bit primed = 0;
  logic [7:0] code = 8'bx;
  real threshold = 0.0;

  // An unknown pin gives an unknown hit at once, and en acts at once, without the delay.
  assign hit = known !== 1'b1 || ^{th, en} === 1'bx ? 1'bx : en ? delayed : 1'b0;

  initial
    if (!(DISC_LSB_MV > 0.0 && DISC_HYST_MV >= 0.0 && DISC_DELAY_NS >= 0.0 && DISC_TRIP40_MV == DISC_TRIP40_MV))
      $fatal(1, "Error: pavcsa_params.svh holds a discriminator step that is not positive, or a negative hysteresis or delay");

  // The comparator follows the output while en is low, so hit is valid as soon as en rises.
  always @(vdiff or th or known) begin
    real level;
    real share;
    real wait_ns;
    if (th !== code) begin
      code = th;
      threshold = (DISC_TRIP40_MV + (real'(th) - 40.0) * DISC_LSB_MV + OFFSET_MV) * 1.0e-3;
    end
    if (known === 1'b1 && ^code !== 1'bx) begin
      level = above ? threshold - DISC_HYST_MV * 1.0e-3 : threshold;
      if (above ? vdiff < level : vdiff > level) begin
        // Place the crossing on a straight line between the last two samples, so that the
        // delay does not come in whole steps.
        share = primed && vdiff != last ? (level - last) / (vdiff - last) : 1.0;
        if (share < 0.0) share = 0.0;
        if (share > 1.0) share = 1.0;
        above = !above;
        wait_ns = DISC_DELAY_NS - (1.0 - share) * STEP_NS;
        if (wait_ns < 0.0) wait_ns = 0.0;
        delayed <= #(wait_ns) above;
      end
    end
    last = vdiff;
    primed = 1;
  end

endmodule
