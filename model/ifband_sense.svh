// ---------------------------------------------------------------
// ifband_sense.svh  servo sense arrays' copy of a state current
// ---------------------------------------------------------------
// Included inside a module that has the parameters SENSE_R and VT.

  localparam integer SENSE_STEPS = 3;

  // Sense arrays' copy of a state current, s e^(s R/Vt) = y. Newton's
  // method on ln s starts from Winitzki's approximation of Lambert's W.
  function automatic real sense(input real state);
    real drop, target, start, log_copy, copy;
    drop = SENSE_R / VT;
    target = $ln(state);
    start = $ln(1.0 + drop * state);
    log_copy = $ln(start * (1.0 - $ln(1.0 + start) / (2.0 + start)) / drop);
    repeat (SENSE_STEPS) begin
      copy = $exp(log_copy);
      log_copy = log_copy - (log_copy + drop * copy - target) / (1.0 + drop * copy);
    end
    sense = $exp(log_copy);
  endfunction
