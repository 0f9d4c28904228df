`timescale 1ps / 1fs

module tb_spectra;
  real vdd, iload, vout;
  logic en = 1'b1;

  string stimulus = "buck", path = "spectra.dat";
  real frequency = 1e6, amplitude = 0.1, width = 50e-9, rise = 5e-9;
  real settle = 50e-6, window = 100e-6, sample = 1e-9;
  real t;
  integer file, index, samples;

  ldo_model #(
`include "params.svh"
      , .START_SETTLED(1'b1)
  ) dut (
      .vdd(vdd),
      .iload(iload),
      .en(en),
      .vout(vout)
  );

  // triangle, amplitude peak to peak, rising through zero at t = 0
  function automatic real triangle(input real time_s);
    real cycle;
    cycle = time_s * frequency - $floor(time_s * frequency);
    if (cycle < 0.25) return amplitude * 2.0 * cycle;
    if (cycle < 0.75) return amplitude * (1.0 - 2.0 * cycle);
    return amplitude * (2.0 * cycle - 2.0);
  endfunction

  // one spike a line: linear edges, width taken at half height
  function automatic real spike(input real time_s);
    real into;
    into = time_s - $floor(time_s * frequency) / frequency;
    if (into < rise) return amplitude * into / rise;
    if (into < width) return amplitude;
    if (into < width + rise) return amplitude * (width + rise - into) / rise;
    return 0.0;
  endfunction

  initial begin
    void'($value$plusargs("stimulus=%s", stimulus));
    void'($value$plusargs("out=%s", path));
    void'($value$plusargs("frequency=%f", frequency));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("width=%f", width));
    void'($value$plusargs("rise=%f", rise));
    void'($value$plusargs("settle=%f", settle));
    void'($value$plusargs("window=%f", window));
    void'($value$plusargs("sample=%f", sample));
    if (stimulus != "buck" && stimulus != "spikes") $fatal(1, "unknown stimulus %s", stimulus);
    vdd = dut.VDD_OP;
    iload = dut.ILOAD_OP;

    samples = $rtoi(window / sample + 0.5);
    file = $fopen(path, "w");
    $fwrite(file, "# %s %.9e\ntime vdd iload vout\n", stimulus, frequency);
    #(settle * 1e12);
    for (index = 0; index < samples; index++) begin
      $fwrite(file, "%.15e %.12e %.12e %.12e\n", $realtime * 1e-12, vdd, iload, vout);
      #(sample * 1e12);
    end
    $fclose(file);
    $finish;
  end

  // stimulus at every model step
  always #(dut.STEP * 1e12) begin
    t = $realtime * 1e-12;
    if (stimulus == "buck") vdd = dut.VDD_OP + triangle(t);
    else iload = dut.ILOAD_OP + spike(t);
  end
endmodule
