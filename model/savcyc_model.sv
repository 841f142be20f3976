// Real-number model of the savcyc analog core (S2D, both MDACs and the four comparators), driven by the
// switch controls of adc_control. A sample is held when its top plate opens, and an amplify or transfer
// phase slews and then settles from its shorted output toward the stage's finite-gain target. The ideal
// parameters are overridden at time zero by +savcyc_params=FILE ("NAME value" lines) or +NAME=value.
`timescale 1ns / 1ps

module savcyc_model #(
    parameter real VREFP = 0.75,
    parameter real VREFN = 0.45,
    parameter real VCM = 0.60,

    // capacitor ratios and feedback factors
    parameter real C1_C2_M1 = 1.0,
    parameter real C1_C2_M2 = 1.0,
    parameter real C3_C4 = 1.0,
    parameter real BETA_MDAC = 0.5,
    parameter real BETA_S2D = 0.5,

    // OTA input against output, vid = G1 v + G3 v^3 + G5 v^5 (differential volts), per rate
    parameter real G1_4K = 0.0,
    parameter real G3_4K = 0.0,
    parameter real G5_4K = 0.0,
    parameter real G1_400 = 0.0,
    parameter real G3_400 = 0.0,
    parameter real G5_400 = 0.0,
    parameter real SWING_MAX = 1.0,

    // closed-loop time constants (s) and the input error at which the OTA starts to slew (V)
    parameter real TAU_AMP_4K = 0.0,
    parameter real TAU_XFER_4K = 0.0,
    parameter real TAU_UFB_4K = 0.0,
    parameter real TAU_AMP_400 = 0.0,
    parameter real TAU_XFER_400 = 0.0,
    parameter real TAU_UFB_400 = 0.0,
    parameter real SLEW_INPUT_4K = 1.0e3,
    parameter real SLEW_INPUT_400 = 1.0e3,

    // charge injection, as a differential offset at each stage output (V)
    parameter real OFFSET_S2D = 0.0,
    parameter real OFFSET_M1 = 0.0,
    parameter real OFFSET_M2 = 0.0,

    // comparator trip points, differential volts
    parameter real TRIP_A_HI = 0.075,
    parameter real TRIP_A_LO = -0.075,
    parameter real TRIP_B_HI = 0.075,
    parameter real TRIP_B_LO = -0.075,
    parameter real TRIP_SIGN = 0.0,

    // noise, rms differential volts: held by a sampling network, and at the output of an amplify or transfer
    parameter real NOISE_UFB = 0.0,
    parameter real NOISE_AMP = 0.0,
    parameter real NOISE_XFER = 0.0,
    parameter int  SEED = 1
) (
    input var real   ain0,
    input var real   ain1,
    input var real   ain2,
    input var real   ain3,
    input logic       sleep,
    input logic       rate,
    input logic [3:0] tap,
    input logic       s2d_top,
    input logic       s2d_trk,
    input logic       s2d_xfer,
    input logic       s2d_c4rst,
    input logic       m1_samp,
    input logic       m1_fb,
    input logic       m1_dacp,
    input logic       m1_dacm,
    input logic       m1_dacz,
    input logic       m1_ufb,
    input logic       m1_osh,
    input logic       m1_rst,
    input logic       m1_chg,
    input logic       m1_shr,
    input logic       m1_cmrst,
    input logic       m2_samp,
    input logic       m2_fb,
    input logic       m2_dacp,
    input logic       m2_dacm,
    input logic       m2_dacz,
    input logic       m2_ufb,
    input logic       m2_osh,
    input logic       m2_rst,
    input logic       m2_chg,
    input logic       m2_shr,
    input logic       m2_cmrst,
    input logic       strobe_a,
    input logic       strobe_b,
    input logic       sign,
    output logic      cmp_a_hi,
    output logic      cmp_a_lo,
    output logic      cmp_b_hi,
    output logic      cmp_b_lo
);

  // working copies of the parameters
  real vrefp, vrefn, vcm;
  real c1_c2_m1, c1_c2_m2, c3_c4, beta_mdac, beta_s2d;
  real g1_4k, g3_4k, g5_4k, g1_400, g3_400, g5_400, swing_max;
  real tau_amp_4k, tau_xfer_4k, tau_ufb_4k, tau_amp_400, tau_xfer_400, tau_ufb_400;
  real slew_input_4k, slew_input_400;
  real offset_s2d, offset_m1, offset_m2;
  real trip_a_hi, trip_a_lo, trip_b_hi, trip_b_lo, trip_sign;
  real noise_ufb, noise_amp, noise_xfer;
  int  seed;

  // An if chain, since Icarus mismatches a case on a string.
  function automatic bit set_parameter(input string name, input real value);
    set_parameter = 1'b1;
    if (name == "VREFP") vrefp = value;
    else if (name == "VREFN") vrefn = value;
    else if (name == "VCM") vcm = value;
    else if (name == "C1_C2_M1") c1_c2_m1 = value;
    else if (name == "C1_C2_M2") c1_c2_m2 = value;
    else if (name == "C3_C4") c3_c4 = value;
    else if (name == "BETA_MDAC") beta_mdac = value;
    else if (name == "BETA_S2D") beta_s2d = value;
    else if (name == "G1_4K") g1_4k = value;
    else if (name == "G3_4K") g3_4k = value;
    else if (name == "G5_4K") g5_4k = value;
    else if (name == "G1_400") g1_400 = value;
    else if (name == "G3_400") g3_400 = value;
    else if (name == "G5_400") g5_400 = value;
    else if (name == "SWING_MAX") swing_max = value;
    else if (name == "TAU_AMP_4K") tau_amp_4k = value;
    else if (name == "TAU_XFER_4K") tau_xfer_4k = value;
    else if (name == "TAU_UFB_4K") tau_ufb_4k = value;
    else if (name == "TAU_AMP_400") tau_amp_400 = value;
    else if (name == "TAU_XFER_400") tau_xfer_400 = value;
    else if (name == "TAU_UFB_400") tau_ufb_400 = value;
    else if (name == "SLEW_INPUT_4K") slew_input_4k = value;
    else if (name == "SLEW_INPUT_400") slew_input_400 = value;
    else if (name == "OFFSET_S2D") offset_s2d = value;
    else if (name == "OFFSET_M1") offset_m1 = value;
    else if (name == "OFFSET_M2") offset_m2 = value;
    else if (name == "TRIP_A_HI") trip_a_hi = value;
    else if (name == "TRIP_A_LO") trip_a_lo = value;
    else if (name == "TRIP_B_HI") trip_b_hi = value;
    else if (name == "TRIP_B_LO") trip_b_lo = value;
    else if (name == "TRIP_SIGN") trip_sign = value;
    else if (name == "NOISE_UFB") noise_ufb = value;
    else if (name == "NOISE_AMP") noise_amp = value;
    else if (name == "NOISE_XFER") noise_xfer = value;
    else if (name == "SEED") seed = int'(value);
    else set_parameter = 1'b0;
  endfunction

  bit [31:0] state;

  // parameters at time zero
  string names [35] = '{"VREFP", "VREFN", "VCM", "C1_C2_M1", "C1_C2_M2", "C3_C4", "BETA_MDAC", "BETA_S2D",
                        "G1_4K", "G3_4K", "G5_4K", "G1_400", "G3_400", "G5_400", "SWING_MAX",
                        "TAU_AMP_4K", "TAU_XFER_4K", "TAU_UFB_4K", "TAU_AMP_400", "TAU_XFER_400",
                        "TAU_UFB_400", "SLEW_INPUT_4K", "SLEW_INPUT_400", "OFFSET_S2D", "OFFSET_M1",
                        "OFFSET_M2", "TRIP_A_HI", "TRIP_A_LO", "TRIP_B_HI", "TRIP_B_LO", "TRIP_SIGN",
                        "NOISE_UFB", "NOISE_AMP", "NOISE_XFER", "SEED"};

  initial begin
    string path, name;
    real   value;
    int    file, count;
    vrefp = VREFP; vrefn = VREFN; vcm = VCM;
    c1_c2_m1 = C1_C2_M1; c1_c2_m2 = C1_C2_M2; c3_c4 = C3_C4; beta_mdac = BETA_MDAC; beta_s2d = BETA_S2D;
    g1_4k = G1_4K; g3_4k = G3_4K; g5_4k = G5_4K; g1_400 = G1_400; g3_400 = G3_400; g5_400 = G5_400;
    swing_max = SWING_MAX;
    tau_amp_4k = TAU_AMP_4K; tau_xfer_4k = TAU_XFER_4K; tau_ufb_4k = TAU_UFB_4K;
    tau_amp_400 = TAU_AMP_400; tau_xfer_400 = TAU_XFER_400; tau_ufb_400 = TAU_UFB_400;
    slew_input_4k = SLEW_INPUT_4K; slew_input_400 = SLEW_INPUT_400;
    offset_s2d = OFFSET_S2D; offset_m1 = OFFSET_M1; offset_m2 = OFFSET_M2;
    trip_a_hi = TRIP_A_HI; trip_a_lo = TRIP_A_LO; trip_b_hi = TRIP_B_HI; trip_b_lo = TRIP_B_LO;
    trip_sign = TRIP_SIGN;
    noise_ufb = NOISE_UFB; noise_amp = NOISE_AMP; noise_xfer = NOISE_XFER;
    seed = SEED;

    if ($value$plusargs("savcyc_params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "savcyc_model: cannot open %s", path);
      while (!$feof(file)) begin
        count = $fscanf(file, "%s %f\n", name, value);
        if (count == 2) begin
          if (!set_parameter(name, value)) $fatal(1, "savcyc_model: unknown parameter %s in %s", name, path);
        end else if (count > 0) begin
          $fatal(1, "savcyc_model: unreadable line in %s", path);
        end
      end
      $fclose(file);
    end
    foreach (names[i])
      if ($value$plusargs({names[i], "=%f"}, value)) void'(set_parameter(names[i], value));
    state = (seed == 0) ? 32'h2545f491 : seed;
    {cmp_a_hi, cmp_a_lo, cmp_b_hi, cmp_b_lo} = 4'b0000;
  end

  // seeded Gaussian draws (xorshift and Box-Muller)

  function automatic real uniform();
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return (real'(state) + 1.0) / 4294967297.0;
  endfunction

  function automatic real gaussian(input real sigma);
    real u1, u2;
    if (sigma == 0.0) return 0.0;
    u1 = uniform();
    u2 = uniform();
    return sigma * $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // static transfer of a feedback stage: v = ideal - vid(v) / beta, solved by Newton steps
  function automatic real closed_loop(input real ideal, input real beta);
    real g1, g3, g5, v, error, slope;
    g1 = rate ? g1_4k : g1_400;
    g3 = rate ? g3_4k : g3_400;
    g5 = rate ? g5_4k : g5_400;
    v = ideal;
    repeat (6) begin
      error = v + (g1 * v + g3 * v ** 3 + g5 * v ** 5) / beta - ideal;
      slope = 1.0 + (g1 + 3.0 * g3 * v ** 2 + 5.0 * g5 * v ** 4) / beta;
      v -= error / slope;
    end
    if (v > swing_max) v = swing_max;
    if (v < -swing_max) v = -swing_max;
    return v;
  endfunction

  // Error left at time t after a step of e0: a slew at the rate the state allows, then the exponential.
  // With tau_track > 0 it is the error of a network that follows the output with that time constant.
  function automatic real settle_error(input real e0, input real t, input real tau, input real slew_error,
                                       input real tau_track);
    real magnitude, slew_end, remaining, lead, lag;
    if (tau <= 0.0) return 0.0;
    magnitude = e0 < 0.0 ? -e0 : e0;
    slew_end = 0.0;
    if (magnitude > slew_error) begin
      slew_end = tau * (magnitude / slew_error - 1.0);
      if (t < slew_end) begin
        remaining = magnitude - slew_error / tau * t + slew_error / tau * tau_track;
        return e0 < 0.0 ? -remaining : remaining;
      end
      magnitude = slew_error;
    end
    lead = $exp(-(t - slew_end) / tau);
    if (tau_track <= 0.0) remaining = magnitude * lead;
    else if (tau_track > 0.999 * tau && tau_track < 1.001 * tau) remaining = magnitude * lead * (1.0 + (t - slew_end) / tau);
    else begin
      lag = $exp(-(t - slew_end) / tau_track);
      remaining = magnitude * (tau * lead - tau_track * lag) / (tau - tau_track);
    end
    return e0 < 0.0 ? -remaining : remaining;
  endfunction

  function automatic real seconds();
    return $realtime * 1.0e-9;
  endfunction

  function automatic real dac_level(input logic dacp, input logic dacm);
    return dacp ? vrefp - vrefn : dacm ? vrefn - vrefp : 0.0;
  endfunction

  // OTA1: S2D transfer (phase 1) or MDAC1 amplify, OTA2: MDAC2 amplify
  real held_s2d, held_m1, held_m2;
  real start_1, start_2;
  bit  xfer_1, drive_1, drive_2;

  function automatic real target_1();
    if (xfer_1) return closed_loop(c3_c4 * held_s2d, beta_s2d) + offset_s2d;
    return closed_loop((1.0 + c1_c2_m1) * held_m1 - c1_c2_m1 * dac_level(m1_dacp, m1_dacm), beta_mdac) + offset_m1;
  endfunction

  function automatic real target_2();
    return closed_loop((1.0 + c1_c2_m2) * held_m2 - c1_c2_m2 * dac_level(m2_dacp, m2_dacm), beta_mdac) + offset_m2;
  endfunction

  function automatic real tau_1();
    if (xfer_1) return rate ? tau_xfer_4k : tau_xfer_400;
    return rate ? tau_amp_4k : tau_amp_400;
  endfunction

  function automatic real tau_2();
    return rate ? tau_amp_4k : tau_amp_400;
  endfunction

  function automatic real slew_input();
    return rate ? slew_input_4k : slew_input_400;
  endfunction

  function automatic real tau_ufb();
    return rate ? tau_ufb_4k : tau_ufb_400;
  endfunction

  // output voltage (or the value a network tracking it holds) at this moment
  function automatic real out_1(input real tau_track);
    real target;
    if (!drive_1) return 0.0;
    target = target_1();
    return target - settle_error(target, seconds() - start_1, tau_1(),
                                 slew_input() / (xfer_1 ? beta_s2d : beta_mdac), tau_track);
  endfunction

  function automatic real out_2(input real tau_track);
    real target;
    if (!drive_2) return 0.0;
    target = target_2();
    return target - settle_error(target, seconds() - start_2, tau_2(), slew_input() / beta_mdac, tau_track);
  endfunction

  function automatic real selected_tap();
    case (tap)
      4'b0001: return ain0;
      4'b0010: return ain1;
      4'b0100: return ain2;
      4'b1000: return ain3;
      default: return vcm;
    endcase
  endfunction

  // feedback closes at the phase's first edge, from a shorted output
  always @(posedge s2d_xfer) begin
    xfer_1 = 1'b1;
    drive_1 = 1'b1;
    start_1 = seconds();
  end

  always @(posedge m1_fb) begin
    xfer_1 = 1'b0;
    drive_1 = 1'b1;
    start_1 = seconds();
  end

  always @(posedge m2_fb) begin
    drive_2 = 1'b1;
    start_2 = seconds();
  end

  always @(negedge s2d_xfer or negedge m1_fb or posedge sleep) if (!s2d_xfer && !m1_fb) drive_1 = 1'b0;
  always @(negedge m2_fb or posedge sleep) drive_2 = 1'b0;

  // samples, taken as the top plates open
  // The S2D sample takes the sampling noise of MDAC1's network, which it shares OTA1 and its size with.
  always @(negedge m1_ufb) begin
    if (m1_samp) held_m1 = out_2(tau_ufb()) + gaussian(noise_amp) + gaussian(noise_ufb);
    else if (s2d_top) held_s2d = selected_tap() - vcm + gaussian(noise_ufb);
  end

  always @(negedge m2_ufb)
    if (m2_samp) held_m2 = out_1(tau_ufb()) + gaussian(xfer_1 ? noise_xfer : noise_amp) + gaussian(noise_ufb);

  // comparators, held by their latches between strobes and cleared in sleep
  always @(posedge strobe_a or posedge sleep)
    if (sleep) begin
      cmp_a_hi <= 1'b0;
      cmp_a_lo <= 1'b0;
    end else begin
      cmp_a_hi <= out_1(0.0) > trip_a_hi;
      cmp_a_lo <= out_1(0.0) > trip_a_lo;
    end

  always @(posedge strobe_b or posedge sleep)
    if (sleep) begin
      cmp_b_hi <= 1'b0;
      cmp_b_lo <= 1'b0;
    end else begin
      cmp_b_hi <= out_2(0.0) > trip_b_hi;
      cmp_b_lo <= out_2(0.0) > (sign ? trip_sign : trip_b_lo);
    end

endmodule
