// ---------------------------------------------------------------
// ifband.sv  real-number model of the log-domain bandpass
// ---------------------------------------------------------------
// The left and right state equations of the core in the voltage domain,
// integrated by Heun's method on every clock edge (one step of DT). The
// input is split as the class-AB splitter does, u_L u_R = Iq^2 and
// u_L - u_R = IIN, and the output is y_L - y_R. Each cross term takes its
// state through the lag of its shifted base, the first-order term that
// lowers 1/Q by the sum of the lags at f0.

module ifband #(
  parameter real IF1  = 4.0e-6,    // A, cross-term shift current
  parameter real IF2  = 0.8e-6,    // A, node-1 input
  parameter real IF3  = 0.364e-6,  // A, node-2 damping
  parameter real IF4  = 72.7e-9,   // A, node-2 input
  parameter real IQ   = 4.0e-6,    // A, splitter rest current
  parameter real C1   = 14.0e-12,  // F, node-1 capacitance
  parameter real C2   = 13.0e-12,  // F, node-2 capacitance
  parameter real VT   = 26.3e-3,   // V, nf kT/q
  parameter real TAU1 = 0.4e-9,    // s, lag of the node-1 cross term's shifted base
  parameter real TAU2 = 0.4e-9,    // s, lag of the node-2 cross term's shifted base
  parameter real BETA = 600.0,     // current gain of the state arrays
  parameter real BETA_X = 600.0,   // current gain of the cross devices
  parameter real B1   = 2.25,      // state arrays' base currents on node 1: output, sink, servo sense at y/4
  parameter real DT   = 1.0e-9,    // s, time step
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
  // state equations
  // ---------------------------------------------------------------

  // cross term through its shifted base: If1 e^((V'-V)/Vt)
  function automatic real cross_term(input real k_cross, input real shifted, input real state);
    cross_term = k_cross * IF1 * $exp((shifted - state) / VT);
  endfunction

  // C1 dV1/dt = If1 e^((V2'-V1)/Vt) + If2 e^((V0-V1)/Vt) - Is e^(V1o/Vt), less base currents:
  // the state arrays on the node, and the other half's node-2 cross device,
  // whose shift junction returns here
  function automatic real node1(input real v1, input real i_cross, input real v0,
                                input real v1_other, input real i_cross2_other,
                                input real k_input, input real residual);
    node1 = ( i_cross
            + k_input * IF2 * $exp((v0 - v1) / VT)
            - IS * $exp(v1_other / VT)
            - B1 * IS * $exp(v1 / VT) / BETA
            - i_cross2_other / BETA_X
            + residual ) / C1;
  endfunction

  // C2 dV2/dt = If1 e^((V1o'-V2)/Vt) - If3 + If4 e^((V0o-V2)/Vt) - Is e^(V2o/Vt), less base
  // currents: the node's own sink, and the node-1 cross device of the same half
  function automatic real node2(input real v2, input real i_cross, input real v0_other,
                                input real v2_other, input real i_cross1,
                                input real k_input, input real residual);
    node2 = ( i_cross
            - IF3
            + k_input * IF4 * $exp((v0_other - v2) / VT)
            - IS * $exp(v2_other / VT)
            - IS * $exp(v2 / VT) / BETA
            - i_cross1 / BETA_X
            + residual ) / C2;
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
  // evaluation. A separate state for it would need a step below tau.
  real v1l, v2l, v1r, v2r;      // capacitor nodes
  real d1l, d2l, d1r, d2r;      // slopes of the last evaluation
  real a1l, a2l, a1r, a2r;      // slopes at the step's start
  real p1l, p2l, p1r, p2r;      // Euler predictor
  real b1l, b2l, b1r, b2r;      // slopes at the predictor
  real x1l, x2l, x1r, x2r;      // cross currents

  localparam real V_REST = VT * $ln(IF1 / IS);

  always @(posedge clk) begin
    if (reset) begin
      v1l <= V_REST; v2l <= V_REST; v1r <= V_REST; v2r <= V_REST;
      d1l <= 0.0;    d2l <= 0.0;    d1r <= 0.0;    d2r <= 0.0;
    end else begin
      // slopes now
      x1l = cross_term(K1L, v2l - TAU1 * d2l, v1l);
      x1r = cross_term(K1R, v2r - TAU1 * d2r, v1r);
      x2l = cross_term(K3L, v1r - TAU2 * d1r, v2l);
      x2r = cross_term(K3R, v1l - TAU2 * d1l, v2r);
      a1l = node1(v1l, x1l, v0l, v1r, x2r, K2L, E1L);
      a1r = node1(v1r, x1r, v0r, v1l, x2l, K2R, E1R);
      a2l = node2(v2l, x2l, v0r, v2r, x1l, K4L, E2L);
      a2r = node2(v2r, x2r, v0l, v2l, x1r, K4R, E2R);

      // predictor
      p1l = v1l + DT * a1l;  p1r = v1r + DT * a1r;
      p2l = v2l + DT * a2l;  p2r = v2r + DT * a2r;

      // slopes at the predictor
      x1l = cross_term(K1L, p2l - TAU1 * a2l, p1l);
      x1r = cross_term(K1R, p2r - TAU1 * a2r, p1r);
      x2l = cross_term(K3L, p1r - TAU2 * a1r, p2l);
      x2r = cross_term(K3R, p1l - TAU2 * a1l, p2r);
      b1l = node1(p1l, x1l, v0l, p1r, x2r, K2L, E1L);
      b1r = node1(p1r, x1r, v0r, p1l, x2l, K2R, E1R);
      b2l = node2(p2l, x2l, v0r, p2r, x1l, K4L, E2L);
      b2r = node2(p2r, x2r, v0l, p2l, x1r, K4R, E2R);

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
