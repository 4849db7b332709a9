// ---------------------------------------------------------------
// ifband_tb.sv  self-checking bench of the model
// ---------------------------------------------------------------
// A small step and a small tone at the predicted f0. The step's ringing
// gives f0 and Q, the tone the gain at f0, and each is held against the
// linearised state equations of the same parameters.

module ifband_tb #(
  parameter real IF1 = 4.0e-6, parameter real IF2 = 0.8e-6, parameter real IF3 = 0.364e-6,
  parameter real IF4 = 72.7e-9, parameter real IQ = 4.0e-6,
  parameter real C1 = 14.0e-12, parameter real C2 = 13.0e-12, parameter real VT = 26.3e-3,
  parameter real TAU1 = 0.4e-9, parameter real TAU2 = 0.4e-9, parameter real DT = 1.0e-9,
  parameter real BETA = 600.0, parameter real BETA_X = 600.0, parameter real B1 = 2.25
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

  ifband #(.IF1(IF1), .IF2(IF2), .IF3(IF3), .IF4(IF4), .IQ(IQ), .C1(C1), .C2(C2), .VT(VT),
           .TAU1(TAU1), .TAU2(TAU2), .DT(DT), .BETA(BETA), .BETA_X(BETA_X), .B1(B1))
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
  real x1, x2, i1, i2, ii2, ii4, a_coef;
  real g_x1, g_x2, g_i2, g_i4, g_s1, g_s2;
  real m11_0, m11_1, m12_0, m12_1, m21_0, m21_1, m22_0, m22_1;  // sC - A = m_0 + s m_1
  real poly2, poly1, poly0, f0_pred, q_pred, gain_pred;

  task automatic predict;
    real w, re11, im11, re22, im22, re12, im12, re21, im21, re_det, im_det, re_v1, im_v1, b1, b2;
    x1 = IF1;
    x2 = IF1;
    repeat (200) begin
      x1 = $sqrt((IF1 * x2 + IF2 * IQ) / (1.0 + B1 / BETA + IF1 / (x2 * BETA_X)));
      a_coef = 1.0 + 1.0 / BETA + IF1 / (x1 * BETA_X);
      x2 = (-IF3 + $sqrt(IF3 * IF3 + 4.0 * a_coef * (IF1 * x1 + IF4 * IQ))) / (2.0 * a_coef);
    end
    i1  = IF1 * x2 / x1;  // node-1 cross current
    i2  = IF1 * x1 / x2;  // node-2 cross current
    ii2 = IF2 * IQ / x1;
    ii4 = IF4 * IQ / x2;
    g_x1 = i1 / VT;  g_x2 = i2 / VT;  g_i2 = ii2 / VT;  g_i4 = ii4 / VT;
    g_s1 = x1 / VT;  g_s2 = x2 / VT;

    m11_0 = g_x1 + g_i2 - g_s1 + B1 * g_s1 / BETA + g_x2 / BETA_X;
    m11_1 = C1 - g_x2 * TAU2 / BETA_X;
    m12_0 = -g_x1 + g_x2 / BETA_X;
    m12_1 = g_x1 * TAU1;
    m21_0 = g_x2 - g_x1 / BETA_X;
    m21_1 = -g_x2 * TAU2;
    m22_0 = g_x2 + g_i4 - g_s2 + g_s2 / BETA + g_x1 / BETA_X;
    m22_1 = C2 - g_x1 * TAU1 / BETA_X;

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
