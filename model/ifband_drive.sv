// ---------------------------------------------------------------
// ifband_drive.sv  stimulus and record bench around the model
// ---------------------------------------------------------------
// Plusargs: +mode=pulse|tone +amp=A +width=S (pulse) +freq=HZ (tone)
// +stop=S +record=S +every=N +out=FILE. The model rests for REST before
// the stimulus starts, and time in the record counts from that start.

module ifband_drive #(
  parameter real IF1 = 4.0e-6, parameter real IF2 = 0.8e-6, parameter real IF3 = 0.364e-6,
  parameter real IF4 = 72.7e-9, parameter real IQ = 4.0e-6,
  parameter real C1 = 14.0e-12, parameter real C2 = 11.0e-12, parameter real C1C = 14.0e-12,
  parameter real C2C = 11.0e-12, parameter real C12 = 0.0, parameter real C21 = 0.0,
  parameter real G1R = 0.0, parameter real G2R = 0.0, parameter real VT = 26.3e-3,
  parameter real TAU1 = 0.3e-9, parameter real TAU2 = 0.6e-9, parameter real DT = 1.0e-9,
  parameter real BETA_STATE1 = 535.0, parameter real BETA_SINK2 = 600.0, parameter real BETA_SENSE = 445.0,
  parameter real BETA_CROSS1 = 700.0, parameter real BETA_CROSS2 = 660.0,
  parameter real SENSE_R = 36.0e3, parameter real CANCEL1 = 0.0,
  parameter real K1L = 1.0, parameter real K1R = 1.0, parameter real K2L = 1.0, parameter real K2R = 1.0,
  parameter real K3L = 1.0, parameter real K3R = 1.0, parameter real K4L = 1.0, parameter real K4R = 1.0,
  parameter real KYL = 1.0, parameter real KYR = 1.0,
  parameter real E1L = 0.0, parameter real E1R = 0.0, parameter real E2L = 0.0, parameter real E2R = 0.0,
  parameter real REST = 5.0e-6
);

  logic clk = 1'b0;
  logic reset = 1'b1;
  real iin = 0.0;
  real iout;

  ifband #(.IF1(IF1), .IF2(IF2), .IF3(IF3), .IF4(IF4), .IQ(IQ), .C1(C1), .C2(C2), .C1C(C1C), .C2C(C2C),
           .C12(C12), .C21(C21), .G1R(G1R), .G2R(G2R), .VT(VT), .TAU1(TAU1), .TAU2(TAU2), .DT(DT),
           .BETA_STATE1(BETA_STATE1), .BETA_SINK2(BETA_SINK2), .BETA_SENSE(BETA_SENSE),
           .BETA_CROSS1(BETA_CROSS1), .BETA_CROSS2(BETA_CROSS2), .SENSE_R(SENSE_R), .CANCEL1(CANCEL1),
           .K1L(K1L), .K1R(K1R), .K2L(K2L), .K2R(K2R), .K3L(K3L), .K3R(K3R), .K4L(K4L), .K4R(K4R),
           .KYL(KYL), .KYR(KYR), .E1L(E1L), .E1R(E1R), .E2L(E2L), .E2R(E2R))
    dut (.clk(clk), .reset(reset), .iin(iin), .iout(iout));

  string mode, out;
  real amp, width, freq, stop, record, t;
  integer every, step, file;

  initial begin
    if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("amp=%f", amp) ||
        !$value$plusargs("stop=%f", stop) || !$value$plusargs("out=%s", out)) begin
      $display("ifband_drive: +mode, +amp, +stop and +out are required");
      $fatal(1);
    end
    if (!$value$plusargs("record=%f", record)) record = 0.0;
    if (!$value$plusargs("every=%d", every)) every = 1;
    if (mode == "pulse" && !$value$plusargs("width=%f", width)) begin
      $display("ifband_drive: +mode=pulse needs +width");
      $fatal(1);
    end
    if (mode == "tone" && !$value$plusargs("freq=%f", freq)) begin
      $display("ifband_drive: +mode=tone needs +freq");
      $fatal(1);
    end
    if (mode != "pulse" && mode != "tone") begin
      $display("ifband_drive: unknown mode %s", mode);
      $fatal(1);
    end
    file = $fopen(out, "w");
    if (file == 0) begin
      $display("ifband_drive: cannot write %s", out);
      $fatal(1);
    end

    // reset, then rest
    repeat (2) begin #1 clk = 1'b1; #1 clk = 1'b0; end
    reset = 1'b0;
    for (step = 0; step * DT < REST; step++) begin #1 clk = 1'b1; #1 clk = 1'b0; end

    // stimulus, input held over each step
    for (step = 0; step * DT < stop; step++) begin
      t = step * DT;
      if (mode == "pulse") iin = (t < width) ? amp : 0.0;
      else iin = amp * $sin(2.0 * 3.141592653589793 * freq * t);
      if (t >= record && step % every == 0) $fdisplay(file, "%.9e %.9e %.9e", t, iin, iout);
      #1 clk = 1'b1; #1 clk = 1'b0;
    end
    $fclose(file);
    $finish;
  end

endmodule
