// bgr real-number model

`timescale 1ns / 1ps

module bgr #(
  parameter real STEP_NS = 10.0,   // update interval of the output filter
  parameter real C_LOAD = 2e-12,   // capacitance on vref
  parameter real VOS_RAW = 0.0,    // amplifier's raw input offset, volts (a mismatch draw)
  parameter real LOOP_HZ = 100e3   // loop crossover, the design's 50-150 kHz
) (
  input  real        vdd,          // supply, volts
  input  real        temp,         // junction temperature, degrees C
  input  logic       en,
  input  logic       clk,
  input  logic [5:0] lvl,
  input  logic [3:0] slp,
  output real        vref
);

  localparam real K_Q = 8.617333262e-5;  // Boltzmann over q, V/K
  localparam real T_ZERO = 273.15;
  localparam real T_FIT = 27.0;          // every quadratic fit is in (T - 27 C)

  // rows of the fit table
  localparam int R2A = 0, R2B = 1, R_BASE = 2, R_STEP = 3, MIRROR = 4, MISMATCH = 5;
  localparam int DVBE = 6, R1 = 7, R_DK = 23, FITS = 39;

  // block figures, written by benches/model.py from its block simulations at one corner
  real fit [0:FITS-1][0:2];
  real vbe_g, vbe_r, vbe_eta, vbe_nf, vbe_i, vbe_t;
  real vdd_ref, mirror_vdd, mismatch_vdd;
  real r_filter, c_filter, r_thevenin;

  initial begin
`include "bgr_params.svh"
  end

  // quadratic fit of row k at temperature t
  function automatic real at(input int k, input real t);
    at = fit[k][0] + fit[k][1] * (t - T_FIT) + fit[k][2] * (t - T_FIT) ** 2;
  endfunction

  // V_BE of Q1 at current i: the fitted curve at the bench's PTAT current, then the log law
  function automatic real v_be1(input real t, input real i);
    real kelvin, v_t, x;
    kelvin = t + T_ZERO;
    v_t = K_Q * kelvin;
    x = kelvin / vbe_t;
    v_be1 = vbe_g * (1.0 - x) + vbe_r * x - vbe_eta * v_t * $ln(x) + vbe_nf * v_t * $ln(i / (vbe_i * x));
  endfunction

  // output in one static phase; vos is V(tap) - V(A) at the amplifier's input
  function automatic real v_phase(input real t, input real v_dd, input int level, input int slope,
                                  input real vos);
    real v_t, r2_a, r2_b, r_1, r_d, m, eps, i_q1, i_q2, v_be, dv_be, i_b, i_a, r_tap;
    v_t = K_Q * (t + T_ZERO);
    r2_a = at(R2A, t);
    r2_b = at(R2B, t);
    r_1 = at(R1 + slope, t);
    r_d = at(R_DK + slope, t);
    m = at(MIRROR, t) * (1.0 + mirror_vdd * (v_dd - vdd_ref));
    eps = at(MISMATCH, t) + mismatch_vdd * (v_dd - vdd_ref);
    r_tap = at(R_BASE, t) + level * at(R_STEP, t);

    // solve the core: tap held at A + vos, I_A = (1 + eps) I_B
    i_q2 = at(DVBE, t) / r_1;
    i_q1 = i_q2 * (1.0 + r_d / r2_b);
    repeat (60) begin
      v_be = v_be1(t, i_q1);
      dv_be = at(DVBE, t) + vbe_nf * v_t * $ln(i_q1 / i_q2);
      i_q2 = (dv_be + vos) / r_1;
      i_b = i_q2 + (v_be + vos + i_q2 * r_d) / r2_b;
      i_q1 = (1.0 + eps) * i_b - v_be / r2_a;
    end
    i_a = i_q1 + v_be / r2_a;

    // mirror the current into the level string
    v_phase = m * i_a * r_tap;
  endfunction

  // mean of the two static phases: what the trim measures (the chopper turns the offset over)
  function automatic real v_mean(input real t, input real v_dd, input int level, input int slope);
    v_mean = (v_phase(t, v_dd, level, slope, VOS_RAW) + v_phase(t, v_dd, level, slope, -VOS_RAW)) / 2.0;
  endfunction

  // chopper phase copies clk while enabled, phase 0 while en is low
  logic phase;
  always_comb phase = en & clk;

  // follow the phase's level at the loop's bandwidth, then filter through R_f and the tap's
  // source resistance; decay to 0 V when en falls
  real target, tap, tau;
  initial begin
    tap = 0.0;
    vref = 0.0;
  end
  always #(STEP_NS) begin
    target = en ? v_phase(temp, vdd, lvl, slp, phase ? -VOS_RAW : VOS_RAW) : 0.0;
    tap = tap + (target - tap) * (1.0 - $exp(-STEP_NS * 1e-9 * 2.0 * 3.141592653589793 * LOOP_HZ));
    tau = (r_filter + r_thevenin) * (c_filter + C_LOAD);
    vref = vref + (tap - vref) * (1.0 - $exp(-STEP_NS * 1e-9 / tau));
  end

endmodule
