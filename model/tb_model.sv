`timescale 1ps / 1fs

module tb_model;
  // windows are short because Icarus needs about 4.5 s per simulated microsecond
  localparam real POWER_UP = 1e-6;
  localparam real SETTLE_LIMIT = 5e-6;
  localparam real HOLD = 10e-6;
  localparam real BAND = 0.02;
  localparam real OFF_LIMIT = 50e-3;
  localparam real DISCHARGE = 6e-6;
  localparam real OFF_HOLD = 2e-6;

  localparam real VDD_LOW = 1.7;
  localparam real VDD_HIGH = 1.95;
  localparam real VDD_EDGE = 1e-6;
  localparam real VDD_SETTLE = 5e-6;

  localparam real ILOAD_LOW = 0.1e-3;
  localparam real ILOAD_HIGH = 10e-3;
  localparam real ILOAD_EDGE = 5e-9;
  localparam real ILOAD_SETTLE = 5e-6;
  localparam real UNDERSHOOT_LIMIT = 120e-3;
  localparam real RELEASE_SETTLE = 5e-6;
  localparam real RELEASE_HOLD = 30e-6;
  localparam real RELEASE_BAND = 28e-3;

  real vdd, iload, vout;
  logic en = 1'b0;

  ldo_model #(
`include "params.svh"
      , .START_SETTLED(1'b0)
  ) dut (
      .vdd(vdd),
      .iload(iload),
      .en(en),
      .vout(vout)
  );

  // vout extremes and the last time outside the band, since the last watch
  real low, high, center, width, outside, edge_time;
  integer failures = 0;

  function automatic bit finite(input real value);
    return value - value == 0.0;
  endfunction

  function automatic real deviation();
    return high - center > center - low ? high - center : center - low;
  endfunction

  function automatic real settled();
    return outside - edge_time;
  endfunction

  task automatic watch(input real band_center, input real band_width);
    low = vout;
    high = vout;
    center = band_center;
    width = band_width;
    edge_time = $realtime * 1e-12;
    outside = edge_time;
  endtask

  task automatic restart_extremes;
    low = vout;
    high = vout;
  endtask

  task automatic wait_for(input real duration);
    #(duration * 1e12);
  endtask

  task automatic ramp_supply(input real target, input real duration);
    real start;
    integer steps;
    start = vdd;
    steps = $rtoi(duration / dut.STEP);
    for (integer k = 1; k <= steps; k++) begin
      #(dut.STEP * 1e12);
      vdd = start + (target - start) * k / steps;
    end
  endtask

  task automatic ramp_load(input real target, input real duration);
    real start;
    integer steps;
    start = iload;
    steps = $rtoi(duration / dut.STEP);
    for (integer k = 1; k <= steps; k++) begin
      #(dut.STEP * 1e12);
      iload = start + (target - start) * k / steps;
    end
  endtask

  task automatic report(input string name, input real figure, input real limit, input string unit, input string note);
    bit pass;
    pass = figure <= limit;
    if (!pass) failures++;
    $display("%s %s: %.3f %s, at most %.3f %s%s", pass ? "PASS" : "FAIL", name, figure, unit, limit, unit, note);
  endtask

  // every model step, half a step after its update
  initial begin
    #(dut.STEP * 0.5e12);
    forever begin
      if ($isunknown(en) || !finite(vdd) || !finite(iload) || vdd <= 0.0 || iload < 0.0) begin
        $display("FAIL stimulus not driven at %.3f us: en %b, vdd %g, iload %g", $realtime * 1e-6, en, vdd, iload);
        $fatal(1, "undriven stimulus");
      end
      if (!finite(vout)) begin
        $display("FAIL vout not a number at %.3f us: %g", $realtime * 1e-6, vout);
        $fatal(1, "vout not a number");
      end
      if (vout < low) low = vout;
      if (vout > high) high = vout;
      if (vout < center - width || vout > center + width) outside = $realtime * 1e-12;
      #(dut.STEP * 1e12);
    end
  end

  initial begin
    real band, vout_before, offset;
    band = BAND * dut.VOUT_OP;
    vdd = dut.VDD_OP;
    iload = dut.ILOAD_OP;
    $display("parameters: VOUT_OP %.4f V, ILOAD_OP %.4f mA, VDD_OP %.4f V", dut.VOUT_OP, dut.ILOAD_OP * 1e3,
             dut.VDD_OP);

    // stimulus a quarter step off the model's updates to avoid races
    watch(0.0, OFF_LIMIT);
    #(dut.STEP * 0.25e12);

    // power-up with en low
    wait_for(POWER_UP);
    report("enable low at power-up, largest vout", deviation() * 1e3, OFF_LIMIT * 1e3, "mV",
           $sformatf(" over %.0f us", POWER_UP * 1e6));

    // enable
    en = 1'b1;
    watch(dut.VOUT_OP, band);
    wait_for(SETTLE_LIMIT);
    restart_extremes();
    wait_for(HOLD - SETTLE_LIMIT);
    report("enable high, deviation from VOUT_OP 5 to 10 us after en", deviation() * 1e3, band * 1e3, "mV",
           $sformatf(" (last outside 2 %% at %.2f us)", settled() * 1e6));

    // supply step at the operating load
    ramp_supply(VDD_LOW, 2 * VDD_EDGE);
    wait_for(VDD_SETTLE);
    watch(dut.VOUT_OP, band);
    ramp_supply(VDD_HIGH, VDD_EDGE);
    wait_for(VDD_SETTLE);
    ramp_supply(VDD_LOW, VDD_EDGE);
    wait_for(VDD_SETTLE);
    report("supply step 1.7 to 1.95 V and back, deviation from VOUT_OP", deviation() * 1e3, band * 1e3, "mV",
           $sformatf(" (vout %.4f to %.4f V)", low, high));

    // load step
    ramp_load(ILOAD_LOW, 1e-6);
    wait_for(ILOAD_SETTLE);
    vout_before = vout;
    offset = vout_before > dut.VOUT_OP ? vout_before - dut.VOUT_OP : dut.VOUT_OP - vout_before;
    report("vout at 0.1 mA before the load step, deviation from VOUT_OP", offset * 1e3, band * 1e3, "mV",
           $sformatf(" (vout %.4f V)", vout_before));
    watch(dut.VOUT_OP, band);
    ramp_load(ILOAD_HIGH, ILOAD_EDGE);
    wait_for(SETTLE_LIMIT);
    report("load step 0.1 to 10 mA, undershoot", (vout_before - low) * 1e3, UNDERSHOOT_LIMIT * 1e3, "mV",
           $sformatf(" (vout %.4f V before, %.4f V lowest)", vout_before, low));
    restart_extremes();
    wait_for(HOLD - SETTLE_LIMIT);
    report("load step recovery, deviation from VOUT_OP 5 to 10 us after the step", deviation() * 1e3, band * 1e3,
           "mV", $sformatf(" (last outside 2 %% at %.2f us, vout %.4f V at the end)", settled() * 1e6, vout));

    // load release, judged against vout before the edge as the transistor bench does
    vout_before = vout;
    watch(vout_before, RELEASE_BAND);
    ramp_load(ILOAD_LOW, ILOAD_EDGE);
    wait_for(RELEASE_SETTLE);
    restart_extremes();
    wait_for(RELEASE_HOLD - RELEASE_SETTLE);
    report("load release 10 to 0.1 mA, deviation from vout before the edge 5 to 30 us after it", deviation() * 1e3,
           RELEASE_BAND * 1e3, "mV", $sformatf(" (vout %.4f V before, last outside %.0f mV at %.2f us)", vout_before,
                                              RELEASE_BAND * 1e3, settled() * 1e6));

    // disable at light load, the slowest discharge
    en = 1'b0;
    wait_for(DISCHARGE);
    watch(0.0, OFF_LIMIT);
    wait_for(OFF_HOLD);
    report("enable low after discharge, largest vout", deviation() * 1e3, OFF_LIMIT * 1e3, "mV",
           $sformatf(" %.0f to %.0f us after en fell", DISCHARGE * 1e6, (DISCHARGE + OFF_HOLD) * 1e6));

    if (failures > 0) $fatal(1, "%0d checks failed", failures);
    $display("all checks passed");
    $finish;
  end
endmodule
