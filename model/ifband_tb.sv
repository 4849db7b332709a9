// ---------------------------------------------------------------
// ifband_tb.sv  self-checking bench of the model
// ---------------------------------------------------------------
// A small step and a small tone at the predicted f0. The step's ringing
// gives f0 and Q, the tone the gain at f0, and each is held against the
// linearised state equations of the same parameters.

module ifband_tb #(
  parameter real IF1 = 4.0e-6, parameter real IF2 = 0.8e-6, parameter real IF3 = 0.364e-6,
  parameter real IF4 = 72.7e-9, parameter real IQ = 4.0e-6,
  parameter real C1 = 14.0e-12, parameter real C2 = 11.0e-12, parameter real C1C = 14.0e-12,
  parameter real C2C = 11.0e-12, parameter real C12 = 0.0, parameter real C21 = 0.0,
  parameter real G1R = 0.0, parameter real G2R = 0.0, parameter real VT = 26.3e-3,
  parameter real TAU1 = 0.3e-9, parameter real TAU2 = 0.6e-9, parameter real DT = 1.0e-9,
  parameter real BETA_STATE1 = 535.0, parameter real BETA_SINK2 = 600.0, parameter real BETA_SENSE = 445.0,
  parameter real BETA_CROSS1 = 700.0, parameter real BETA_CROSS2 = 660.0,
  parameter real SENSE_R = 36.0e3, parameter real CANCEL1 = 0.0
);

  localparam real PI        = 3.141592653589793;
  localparam real REST      = 5.0e-6;
  localparam real AMP       = 0.2e-6;   // A, step and tone, small signal
  localparam real SETTLE    = 25.0e-6;  // tone settling, about 15 decay times
  localparam real F0_TOL    = 0.5;      // %
  localparam real Q_TOL     = 2.0;      // %
  localparam real GAIN_TOL  = 2.0;      // %
  localparam integer EXTREMA = 24;      // of the step's ringing, the first two skipped

  logic clk = 1'b0;
  logic reset = 1'b1;
  real iin = 0.0;
  real iout;

  ifband #(.IF1(IF1), .IF2(IF2), .IF3(IF3), .IF4(IF4), .IQ(IQ), .C1(C1), .C2(C2), .C1C(C1C), .C2C(C2C),
           .C12(C12), .C21(C21), .G1R(G1R), .G2R(G2R), .VT(VT), .TAU1(TAU1), .TAU2(TAU2), .DT(DT),
           .BETA_STATE1(BETA_STATE1), .BETA_SINK2(BETA_SINK2), .BETA_SENSE(BETA_SENSE),
           .BETA_CROSS1(BETA_CROSS1), .BETA_CROSS2(BETA_CROSS2), .SENSE_R(SENSE_R), .CANCEL1(CANCEL1))
    dut (.clk(clk), .reset(reset), .iin(iin), .iout(iout));

  task automatic tick;
    #1 clk = 1'b1;
    #1 clk = 1'b0;
  endtask

  // ---------------------------------------------------------------
  // prediction from the parameters
  // ---------------------------------------------------------------
  // Quiescent states from the node balance, then the differential small
  // signal: s C v = A(s) v + b u, with each shifted base as V (1 - s tau).
  // Every entry of A is linear in s, so det(sC - A) is a quadratic.

  real x1, x2, ratio1, ratio2, ie1, ie2, ib1, ib2, copy, load1, load2, inflow;
  real g_x1, g_x2, g_b1, g_b2, g_i2, g_i4, g_s1, g_s2, g_base1;
  real m11_0, m11_1, m12_0, m12_1, m21_0, m21_1, m22_0, m22_1;  // sC - A = m_0 + s m_1
  real poly2, poly1, poly0, f0_pred, q_pred, gain_pred;

  `include "ifband_sense.svh"

  // cross devices at the present states: emitter and base currents
  task automatic cross_currents;
    ratio1 = x2 / x1;
    ratio2 = x1 / x2;
    ib1 = IF1 * ratio1 / (BETA_CROSS1 + ratio1);
    ib2 = IF1 * ratio2 / (BETA_CROSS2 + ratio2);
    ie1 = ib1 * (BETA_CROSS1 + 1.0);
    ie2 = ib2 * (BETA_CROSS2 + 1.0);
  endtask

  task automatic predict;
    real w, re11, im11, re22, im22, re12, im12, re21, im21, re_det, im_det, re_v1, im_v1, b1, b2;
    x1 = IF1;
    x2 = IF1;
    load1 = 1.0 + 2.0 / BETA_STATE1 - CANCEL1;
    load2 = 1.0 + 1.0 / BETA_SINK2;
    repeat (200) begin
      cross_currents();
      x1 = $sqrt((x1 * (ie1 - ib2 - sense(x1) / BETA_SENSE) + IF2 * IQ) / load1);
      inflow = x2 * ie2 + IF4 * IQ;
      x2 = (-(IF3 + ib1) + $sqrt((IF3 + ib1) * (IF3 + ib1) + 4.0 * load2 * inflow)) / (2.0 * load2);
    end
    cross_currents();
    copy = sense(x1);
    g_x1 = ie1 * BETA_CROSS1 / ((BETA_CROSS1 + ratio1) * VT);
    g_x2 = ie2 * BETA_CROSS2 / ((BETA_CROSS2 + ratio2) * VT);
    g_b1 = ib1 * BETA_CROSS1 / ((BETA_CROSS1 + ratio1) * VT);
    g_b2 = ib2 * BETA_CROSS2 / ((BETA_CROSS2 + ratio2) * VT);
    g_i2 = IF2 * IQ / x1 / VT;
    g_i4 = IF4 * IQ / x2 / VT;
    g_s1 = x1 / VT;
    g_s2 = x2 / VT;
    g_base1 = (2.0 / BETA_STATE1 - CANCEL1) * g_s1 + copy / (VT * (1.0 + SENSE_R * copy / VT)) / BETA_SENSE;

    m11_0 = g_x1 + g_i2 - g_s1 + g_base1 + g_b2 + G1R;
    m11_1 = C1 - g_b2 * TAU2;
    m12_0 = -g_x1 + g_b2;
    m12_1 = g_x1 * TAU1 + C12;
    m21_0 = g_x2 - g_b1;
    m21_1 = -g_x2 * TAU2 + C21;
    m22_0 = g_x2 + g_i4 - g_s2 + g_s2 / BETA_SINK2 + g_b1 + G2R;
    m22_1 = C2 - g_b1 * TAU1;

    poly2 = m11_1 * m22_1 - m12_1 * m21_1;
    poly1 = m11_0 * m22_1 + m11_1 * m22_0 - m12_0 * m21_1 - m12_1 * m21_0;
    poly0 = m11_0 * m22_0 - m12_0 * m21_0;
    f0_pred = $sqrt(poly0 / poly2) / (2.0 * PI);
    q_pred  = $sqrt(poly0 * poly2) / poly1;

    // gain at f0: iout = 2 x1/Vt v1 for u = uL - uR, v0L = -v0R = Vt u/(2 Iq)
    w = 2.0 * PI * f0_pred;
    b1 = g_i2 * VT / (2.0 * IQ);
    b2 = -g_i4 * VT / (2.0 * IQ);
    re11 = m11_0; im11 = w * m11_1;  re12 = m12_0; im12 = w * m12_1;
    re21 = m21_0; im21 = w * m21_1;  re22 = m22_0; im22 = w * m22_1;
    re_det = re11 * re22 - im11 * im22 - (re12 * re21 - im12 * im21);
    im_det = re11 * im22 + im11 * re22 - (re12 * im21 + im12 * re21);
    // v1 = (m22 b1 - m12 b2) / det
    re_v1 = ((re22 * b1 - re12 * b2) * re_det + (im22 * b1 - im12 * b2) * im_det)
            / (re_det * re_det + im_det * im_det);
    im_v1 = ((im22 * b1 - im12 * b2) * re_det - (re22 * b1 - re12 * b2) * im_det)
            / (re_det * re_det + im_det * im_det);
    gain_pred = 2.0 * x1 / VT * $sqrt(re_v1 * re_v1 + im_v1 * im_v1);
  endtask

  // ---------------------------------------------------------------
  // checks
  // ---------------------------------------------------------------
  integer failures = 0;

  function automatic bit finite(input real value);
    finite = (value == value) && (value < 1.0e300) && (value > -1.0e300);
  endfunction

  task automatic check(input string figure, input real measured, input real predicted,
                       input real tolerance_pct);
    real error_pct;
    if (!finite(measured) || !finite(predicted) || predicted == 0.0) begin
      $display("FAIL %s: unknown value (measured %g, predicted %g)", figure, measured, predicted);
      failures++;
    end else begin
      error_pct = 100.0 * (measured / predicted - 1.0);
      if (error_pct > tolerance_pct || error_pct < -tolerance_pct) begin
        $display("FAIL %s: %g against %g predicted, %.3f %% (tolerance %.1f %%)",
                 figure, measured, predicted, error_pct, tolerance_pct);
        failures++;
      end else
        $display("pass %s: %g against %g predicted, %.3f %%", figure, measured, predicted, error_pct);
    end
  endtask

  // ---------------------------------------------------------------
  // step
  // ---------------------------------------------------------------
  // The extrema of a damped sine lie exactly half a ringing period apart,
  // and the peak-to-trough swing falls by e^(-sigma T/2) from one to the
  // next, whatever DC the step leaves.
  real y0, y1, y2, t_step;
  real ext_t [0:EXTREMA-1];
  real ext_y [0:EXTREMA-1];
  integer found;

  task automatic run_step(output real f0_meas, output real q_meas);
    real denominator, offset, half_period, wd, sigma, swing_first, swing_last;
    integer n;
    found = 0;
    iin = AMP;
    t_step = 0.0;
    y2 = iout; tick; y1 = iout; tick; y0 = iout;
    while (found < EXTREMA && t_step < 60.0e-6) begin
      tick;
      t_step += DT;
      y2 = y1; y1 = y0; y0 = iout;
      if ((y1 - y2) * (y0 - y1) < 0.0) begin
        denominator = y2 - 2.0 * y1 + y0;
        offset = (denominator != 0.0) ? 0.5 * (y2 - y0) / denominator : 0.0;
        ext_t[found] = t_step - DT + offset * DT;
        ext_y[found] = y1 - 0.25 * (y2 - y0) * offset;
        found++;
      end
    end
    if (found < EXTREMA) begin
      f0_meas = 0.0 / 0.0;
      q_meas = 0.0 / 0.0;
      return;
    end
    n = EXTREMA - 3;
    half_period = (ext_t[EXTREMA-1] - ext_t[2]) / (EXTREMA - 3);
    wd = PI / half_period;
    swing_first = ext_y[2] - ext_y[3];
    swing_last = ext_y[EXTREMA-2] - ext_y[EXTREMA-1];
    if (swing_first < 0.0) begin
      swing_first = -swing_first;
      swing_last = -swing_last;
    end
    sigma = $ln(swing_first / swing_last) / (ext_t[EXTREMA-2] - ext_t[2]);
    f0_meas = $sqrt(wd * wd + sigma * sigma) / (2.0 * PI);
    q_meas = 2.0 * PI * f0_meas / (2.0 * sigma);
  endtask

  // ---------------------------------------------------------------
  // tone
  // ---------------------------------------------------------------
  task automatic run_tone(input real freq, output real gain_meas);
    real t, high, low;
    t = 0.0;
    high = -1.0;
    low = 1.0;
    while (t < SETTLE + 10.0 / freq) begin
      iin = AMP * $sin(2.0 * PI * freq * t);
      tick;
      t += DT;
      if (t > SETTLE) begin
        if (iout > high) high = iout;
        if (iout < low) low = iout;
      end
    end
    gain_meas = 0.5 * (high - low) / AMP;
  endtask

  // ---------------------------------------------------------------
  // sequence
  // ---------------------------------------------------------------
  real f0_meas, q_meas, gain_meas, t_rest;

  initial begin
    predict();
    $display("model: If1 %g, If2 %g, If3 %g, If4 %g, Iq %g A; C1 %g, C2 %g F; Vt %g V",
             IF1, IF2, IF3, IF4, IQ, C1, C2, VT);
    $display("model: predicted f0 %g Hz, Q %g, gain %g", f0_pred, q_pred, gain_pred);

    repeat (2) tick;
    reset = 1'b0;
    for (t_rest = 0.0; t_rest < REST; t_rest += DT) tick;
    run_step(f0_meas, q_meas);
    check("f0", f0_meas, f0_pred, F0_TOL);
    check("Q", q_meas, q_pred, Q_TOL);

    reset = 1'b1;
    iin = 0.0;
    repeat (2) tick;
    reset = 1'b0;
    for (t_rest = 0.0; t_rest < REST; t_rest += DT) tick;
    run_tone(f0_pred, gain_meas);
    check("gain at f0", gain_meas, gain_pred, GAIN_TOL);

    if (failures != 0) begin
      $display("MODEL CHECK FAILED: %0d of 3 figures", failures);
      $fatal(1);
    end
    $display("MODEL CHECK PASSED: f0, Q and gain at f0");
    $finish;
  end

endmodule
