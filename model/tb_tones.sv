`timescale 1ps / 1fs

// supply tones through ldo_model; vdd and vout are written over one period of the lowest tone
module tb_tones;
  localparam int TONES = 14;
  localparam real AMPLITUDE = 100e-6;
  localparam real BASE = 10e3;
  localparam real SETTLE = 100e-6;
  localparam real SAMPLE = 5e-9;

  real vdd, iload, vout;
  logic en = 1'b1;
  real frequency[TONES];
  integer file, index, samples;
  real t;

  ldo_model #(
`include "params.svh"
      , .START_SETTLED(1'b1)
  ) dut (
      .vdd(vdd),
      .iload(iload),
      .en(en),
      .vout(vout)
  );

  // schroeder phases keep the crest factor low
  function automatic real ripple(input real time_s);
    real sum = 0.0;
    for (int k = 0; k < TONES; k++)
      sum += AMPLITUDE * $sin(2.0 * 3.14159265358979 * frequency[k] * time_s - 3.14159265358979 * k * k / TONES);
    return sum;
  endfunction

  initial begin
    frequency = '{10e3, 20e3, 30e3, 50e3, 100e3, 200e3, 300e3, 500e3, 1e6, 2e6, 3e6, 5e6, 7e6, 10e6};
    iload = dut.ILOAD_OP;
    vdd = dut.VDD_OP;
    file = $fopen("tones.dat", "w");
    $fwrite(file, "# tones");
    for (index = 0; index < TONES; index++) $fwrite(file, " %g", frequency[index]);
    $fwrite(file, "\ntime vdd vout\n");
    samples = $rtoi(1.0 / BASE / SAMPLE);
  end

  // the supply follows the tones at every model step
  always #(dut.STEP * 1e12) begin
    t = $realtime * 1e-12;
    vdd = dut.VDD_OP + ripple(t);
  end

  initial begin
    #(SETTLE * 1e12);
    for (index = 0; index < samples; index++) begin
      $fwrite(file, "%.9e %.12e %.12e\n", $realtime * 1e-12, vdd, vout);
      #(SAMPLE * 1e12);
    end
    $fclose(file);
    $finish;
  end
endmodule
