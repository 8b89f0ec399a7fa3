// Hand-written test input: a known answer. With 1 ps rise and lag, no pole-zero residue,
// zeta = 1 and S1_DECAY_NS = 1/wn = 35 ns, the channel is CR-RC^2 with tau = 35 ns.
// The discriminator has 0.02 mV of hysteresis, a fifth of the high range's rms noise, so that its
// hits follow every upcrossing that Rice's formula counts.
localparam int  TRIM_CODE = 3;
localparam real CORE_GAIN_HIGH = 1.0;
localparam real CORE_GAIN_LOW = 4.0;
localparam real CORE_RISE_HIGH_NS = 0.001;
localparam real CORE_RISE_LOW_NS = 0.001;
localparam real CORE_DECAY_HIGH_NS = 2000.0;
localparam real CORE_DECAY_LOW_NS = 2000.0;
localparam real CORE_RESIDUE_HIGH = 0.0;
localparam real CORE_RESIDUE_LOW = 0.0;
localparam real SWITCH_DOWN_FC = 0.3;
localparam real SWITCH_UP_FC = -0.3;
localparam real SWITCH_DOWN_FC_MV = 0.0;
localparam real SWITCH_UP_FC_MV = 0.0;
localparam real CSA_GAIN_HIGH_MV_FC = 0.73;
localparam real CSA_GAIN_LOW_MV_FC = 3.0;
localparam real CSA_DECAY_HIGH_NS = 1100.0;
localparam real CSA_DECAY_LOW_NS = 1100.0;
localparam real S1_GAIN_MV_FC = 2.75;
localparam real S1_DECAY_NS = 35.0;
localparam real S1_LAG_NS = 0.0;
localparam real S2_GAIN = 3.42;
localparam real S2_FN_MHZ = 1000.0 / (2.0 * 3.141592653589793 * 35.0);
localparam real S2_ZETA = 1.0;
localparam real S2_LAG_NS = 0.001;
localparam real BASE_HIGH_MV = 0.02;
localparam real BASE_LOW_MV = 0.03;
localparam real CM_V = 0.9;
localparam real SWING_V = 1.1;
localparam real NOISE_A_HIGH = 0.004;
localparam real NOISE_B_HIGH = 0.0003;
localparam real NOISE_C_HIGH = 0.00003;
localparam real NOISE_A_LOW = 0.01;
localparam real NOISE_B_LOW = 0.005;
localparam real NOISE_C_LOW = 0.0005;
localparam real DISC_TRIP40_MV = 0.0;
localparam real DISC_LSB_MV = 2.0;
localparam real DISC_HYST_MV = 0.02;
localparam real DISC_DELAY_NS = 5.0;
