// ---------------------------------------------------------------
// ifband.sv  real-number model of the log-domain bandpass
// ---------------------------------------------------------------
// The left and right state equations of the core in the voltage domain,
// integrated by Heun's method on every clock edge (one step of DT). The
// input is split as the class-AB splitter does, u_L u_R = Iq^2 and
// u_L - u_R = IIN, and the output is y_L - y_R. Each cross term takes its
// state through the lag of its shifted base, the first-order term that
// lowers 1/Q by the sum of the lags at f0. Each node pair has its own
// common-mode and differential capacitance, since the bridge between the
// halves and the neutralising capacitors load the two modes differently.

module ifband #(
  parameter real IF1         = 4.0e-6,    // A, cross-term shift current
  parameter real IF2         = 0.8e-6,    // A, node-1 input
  parameter real IF3         = 0.364e-6,  // A, node-2 damping
  parameter real IF4         = 72.7e-9,   // A, node-2 input
  parameter real IQ          = 4.0e-6,    // A, splitter rest current
  parameter real C1          = 14.0e-12,  // F, node-1 pair, differential
  parameter real C2          = 11.0e-12,  // F, node-2 pair, differential
  parameter real C1C         = 14.0e-12,  // F, node-1 pair, common mode
  parameter real C2C         = 11.0e-12,  // F, node-2 pair, common mode
  parameter real C12         = 0.0,       // F, node-2 pair's differential coupling into node 1
  parameter real C21         = 0.0,       // F, node-1 pair's differential coupling into node 2
  parameter real G1R         = 0.0,       // S, node-1 pair's differential loss beyond the terms below
  parameter real G2R         = 0.0,       // S, node-2 pair's differential loss beyond the terms below
  parameter real VT          = 26.3e-3,   // V, nf kT/q
  parameter real TAU1        = 0.3e-9,    // s, lag of the node-1 cross term's shifted base
  parameter real TAU2        = 0.6e-9,    // s, lag of the node-2 cross term's shifted base
  parameter real BETA_STATE1 = 535.0,     // output devices and node-1 sinks
  parameter real BETA_SINK2  = 600.0,     // node-2 sinks
  parameter real BETA_SENSE  = 445.0,     // servo sense arrays
  parameter real BETA_CROSS1 = 700.0,     // node-1 cross devices
  parameter real BETA_CROSS2 = 660.0,     // node-2 cross devices
  parameter real SENSE_R     = 36.0e3,    // ohm, emitter resistor of a sense array
  parameter real CANCEL1     = 0.0,       // base-current cancellation into node 1, k/beta_h of its state current
  parameter real DT          = 1.0e-9,    // s, time step
  // Is ratios of each translinear loop, left and right (1 as drawn)
  parameter real K1L  = 1.0, parameter real K1R = 1.0,  // node-1 cross device to its shift junction
  parameter real K2L  = 1.0, parameter real K2R = 1.0,  // If2 input loop
  parameter real K3L  = 1.0, parameter real K3R = 1.0,  // node-2 cross device to its shift junction
  parameter real K4L  = 1.0, parameter real K4R = 1.0,  // If4 input loop
  parameter real KYL  = 1.0, parameter real KYR = 1.0,  // output device to the class-AB sinks
  // residual DC of the return pairs on each node
  parameter real E1L  = 0.0, parameter real E1R = 0.0,
  parameter real E2L  = 0.0, parameter real E2R = 0.0
) (
  input  logic clk,
  input  logic reset,
  input  real  iin,
  output real  iout
);

  // Unit saturation current of a 128-unit state array. Every term is a
  // ratio of two exponentials or scales with this, so its value only
  // sets where the node voltages sit.
  localparam real IS = 1.0e-15;

  // ---------------------------------------------------------------
  // terms
  // ---------------------------------------------------------------

  `include "ifband_sense.svh"

  // Collector current of a cross device through its shifted base. Its
  // shift junction carries If1 less the device's base current.
  function automatic real cross_term(input real k_cross, input real shifted, input real state, input real beta);
    real ratio;
    ratio = k_cross * $exp((shifted - state) / VT);
    cross_term = IF1 * ratio * beta / (beta + ratio);
  endfunction

  // current into node 1: If1 e^((V2'-V1)/Vt) + If2 e^((V0-V1)/Vt) - Is e^(V1o/Vt), less the base
  // currents of the arrays on the node and of the other half's node-2 cross device
  function automatic real node1(input real v1, input real v1_other, input real v0,
                                input real i_cross, input real i_cross2_other,
                                input real slope2, input real slope2_other,
                                input real k_input, input real residual);
    real state;
    state = IS * $exp(v1 / VT);
    node1 = i_cross * (1.0 + 1.0 / BETA_CROSS1)
          + k_input * IF2 * $exp((v0 - v1) / VT)
          - IS * $exp(v1_other / VT)
          - state * (2.0 / BETA_STATE1 - CANCEL1)
          - sense(state) / BETA_SENSE
          - i_cross2_other / BETA_CROSS2
          - 0.5 * G1R * (v1 - v1_other)
          - 0.5 * C12 * (slope2 - slope2_other)
          + residual;
  endfunction

  // current into node 2: If1 e^((V1o'-V2)/Vt) - If3 + If4 e^((V0o-V2)/Vt) - Is e^(V2o/Vt), less the
  // base currents of the node's own sink and of the same half's node-1 cross device
  function automatic real node2(input real v2, input real v2_other, input real v0_other,
                                input real i_cross, input real i_cross1,
                                input real slope1, input real slope1_other,
                                input real k_input, input real residual);
    node2 = i_cross * (1.0 + 1.0 / BETA_CROSS2)
          - IF3
          + k_input * IF4 * $exp((v0_other - v2) / VT)
          - IS * $exp(v2_other / VT)
          - IS * $exp(v2 / VT) / BETA_SINK2
          - i_cross1 / BETA_CROSS1
          - 0.5 * G2R * (v2 - v2_other)
          - 0.5 * C21 * (slope1 - slope1_other)
          + residual;
  endfunction

  // slope of one node of a pair, common mode and difference apart
  function automatic real slope(input real i_own, input real i_other, input real c_common, input real c_diff);
    slope = 0.5 * (i_own + i_other) / c_common + 0.5 * (i_own - i_other) / c_diff;
  endfunction

  // ---------------------------------------------------------------
  // splitter
  // ---------------------------------------------------------------
  real ul, ur, v0l, v0r;
  assign ul  = 0.5 * (iin + $sqrt(iin * iin + 4.0 * IQ * IQ));
  assign ur  = ul - iin;
  assign v0l = VT * $ln(ul / IS);
  assign v0r = VT * $ln(ur / IS);

  // ---------------------------------------------------------------
  // integration
  // ---------------------------------------------------------------
  // A shifted base lags its state by tau, far below a period, so it is
  // taken to first order as S = V - tau dV/dt with the slope of the last
  // evaluation. A separate state for it would need a step below tau. The
  // couplings between the pairs take the same slopes.
  real v1l, v2l, v1r, v2r;      // capacitor nodes
  real d1l, d2l, d1r, d2r;      // slopes of the last evaluation
  real a1l, a2l, a1r, a2r;      // slopes at the step's start
  real p1l, p2l, p1r, p2r;      // Euler predictor
  real b1l, b2l, b1r, b2r;      // slopes at the predictor

  localparam real V_REST = VT * $ln(IF1 / IS);

  // the four node slopes at node voltages n and the slopes s of their lags
  task automatic slopes(input real n1l, n2l, n1r, n2r, s1l, s2l, s1r, s2r,
                        output real o1l, o2l, o1r, o2r);
    real x1l, x2l, x1r, x2r, i1l, i2l, i1r, i2r;
    x1l = cross_term(K1L, n2l - TAU1 * s2l, n1l, BETA_CROSS1);
    x1r = cross_term(K1R, n2r - TAU1 * s2r, n1r, BETA_CROSS1);
    x2l = cross_term(K3L, n1r - TAU2 * s1r, n2l, BETA_CROSS2);
    x2r = cross_term(K3R, n1l - TAU2 * s1l, n2r, BETA_CROSS2);
    i1l = node1(n1l, n1r, v0l, x1l, x2r, s2l, s2r, K2L, E1L);
    i1r = node1(n1r, n1l, v0r, x1r, x2l, s2r, s2l, K2R, E1R);
    i2l = node2(n2l, n2r, v0r, x2l, x1l, s1l, s1r, K4L, E2L);
    i2r = node2(n2r, n2l, v0l, x2r, x1r, s1r, s1l, K4R, E2R);
    o1l = slope(i1l, i1r, C1C, C1);  o1r = slope(i1r, i1l, C1C, C1);
    o2l = slope(i2l, i2r, C2C, C2);  o2r = slope(i2r, i2l, C2C, C2);
  endtask

  always @(posedge clk) begin
    if (reset) begin
      v1l <= V_REST; v2l <= V_REST; v1r <= V_REST; v2r <= V_REST;
      d1l <= 0.0;    d2l <= 0.0;    d1r <= 0.0;    d2r <= 0.0;
    end else begin
      // slopes now, the predictor and the slopes there
      slopes(v1l, v2l, v1r, v2r, d1l, d2l, d1r, d2r, a1l, a2l, a1r, a2r);
      p1l = v1l + DT * a1l;  p1r = v1r + DT * a1r;
      p2l = v2l + DT * a2l;  p2r = v2r + DT * a2r;
      slopes(p1l, p2l, p1r, p2r, a1l, a2l, a1r, a2r, b1l, b2l, b1r, b2r);

      // corrector, the mean of both slopes
      v1l <= v1l + 0.5 * DT * (a1l + b1l);  v1r <= v1r + 0.5 * DT * (a1r + b1r);
      v2l <= v2l + 0.5 * DT * (a2l + b2l);  v2r <= v2r + 0.5 * DT * (a2r + b2r);
      d1l <= b1l;  d1r <= b1r;  d2l <= b2l;  d2r <= b2r;
    end
  end

  // ---------------------------------------------------------------
  // output
  // ---------------------------------------------------------------
  // y_L - y_R: the output devices share the bases of the class-AB sinks
  assign iout = IS * (KYL * $exp(v1l / VT) - KYR * $exp(v1r / VT));

endmodule
