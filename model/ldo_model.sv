`timescale 1ps / 1fs

// real-number model of ldo: the small-signal analysis of each loop as state equations, with large-signal limits
module ldo_model #(
    parameter real STEP = 10e-12,
    // start at the operating point with the reference up, as a nodeset would
    parameter bit START_SETTLED = 1'b0,

    // operating point
    parameter real VDD_OP = 1.8,
    parameter real VOUT_OP = 1.4,
    parameter real GS_OP = 0.63,
    parameter real GF_OP = 0.854,
    parameter real X_OP = 0.792,
    parameter real XB_OP = 0.504,
    parameter real GPSR_OP = 0.934,
    parameter real VB_OP = 0.869,
    parameter real I_SLOW_OP = 7.06e-3,
    parameter real I_FAST_OP = 3.04e-3,
    parameter real I_SENSE_OP = 9.86e-5,
    parameter real ILOAD_OP = 0.01,

    // divider, which is part of the sense current while enabled, its xref tap, and reference
    parameter real G_DIVIDER = 2.36e-6,
    parameter real XREF_RATIO = 0.571,
    parameter real VREF = 0.9,
    parameter real SOFT_START_TAU = 0.82e-6,

    // error amplifier with the divider, vout to gs loaded by the slow gate
    parameter real EA_GAIN = 3820.0,
    parameter real EA_Z1 = 1.46e7,
    parameter real EA_P1 = 4130.0,
    parameter real EA_P2 = 3.34e8,
    parameter real EA_W1 = 8.28e7,
    parameter real EA_Q1 = 0.66,
    // supply at the pair's input, and through the output stage to the slow gate-source voltage
    parameter real EA_INPUT_SUPPLY = 1.54e-3,
    parameter real EA_SUPPLY_GAIN = -0.0223,
    parameter real EA_SUPPLY_Z1 = 1.21e7,
    parameter real EA_SUPPLY_Z2 = -1.13e8,
    parameter real EA_SUPPLY_Z3 = 1.46e8,
    parameter real EA_SUPPLY_P1 = 6.33e7,
    parameter real EA_SUPPLY_P2 = 1.97e9,
    parameter real EA_SUPPLY_W1 = 1.17e8,
    parameter real EA_SUPPLY_Q1 = 0.783,
    // slow section's source-gate voltage where the gs clamp holds it, and the release pull-up's threshold
    parameter real SLOW_CLAMP_VSG = 0.69,
    parameter real PULLUP_VGS = 0.626,

    // fvf: x from vsns, vdd, the common-gate gate vb and the injector gate gpsr
    parameter real FVF_SENSE_GAIN = 4.86,
    parameter real FVF_SENSE_Z1 = 4.92e6,
    parameter real FVF_SENSE_P1 = 4.53e6,
    parameter real FVF_SENSE_P2 = 1.0e9,
    parameter real FVF_SUPPLY_GAIN = 0.809,
    parameter real FVF_SUPPLY_Z1 = 7.39e7,
    parameter real FVF_SUPPLY_P1 = 6.59e7,
    parameter real FVF_SUPPLY_P2 = 1.51e9,
    parameter real FVF_GATE_GAIN = -4.29,
    parameter real FVF_GATE_Z1 = 3.54e7,
    parameter real FVF_GATE_P1 = 3.32e7,
    parameter real FVF_GATE_P2 = 1.28e9,
    parameter real FVF_INJECTOR_GAIN = -0.734,
    parameter real FVF_INJECTOR_Z1 = 3.4e7,
    parameter real FVF_INJECTOR_P1 = 3.19e7,
    parameter real FVF_INJECTOR_P2 = 1.14e9,

    // injector gate: the XMPR replica on vsns through its filter, and its pickup from vdd
    parameter real INJECTOR_GATE_GAIN = 0.996,
    parameter real INJECTOR_GATE_Z1 = 1.63e8,
    parameter real INJECTOR_GATE_P1 = 8.69e5,
    parameter real INJECTOR_GATE_P2 = 1.97e9,
    parameter real INJECTOR_SUPPLY_GAIN = -7.35e-3,
    parameter real INJECTOR_SUPPLY_Z1 = -7.68e5,
    parameter real INJECTOR_SUPPLY_P1 = 8.41e5,

    // xb: the high-pass from x through XCC and the low-pass from gs through the split divider
    parameter real COUPLING_GAIN = 0.976,
    parameter real COUPLING_P1 = 2.49e6,
    parameter real SPLIT_GAIN = 0.799,
    parameter real SPLIT_P1 = 2.49e6,

    // buffer: gf from xb, loaded by the fast gate, and from vdd
    parameter real BUFFER_GAIN = 1.25,
    parameter real BUFFER_Z1 = 1.06e8,
    parameter real BUFFER_Z2 = 4.89e8,
    parameter real BUFFER_P1 = 1.08e8,
    parameter real BUFFER_P2 = 7.47e8,
    parameter real BUFFER_P3 = 7.55e8,
    parameter real BUFFER_SUPPLY_GAIN = 0.0766,
    parameter real BUFFER_SUPPLY_Z1 = 1.37e8,
    parameter real BUFFER_SUPPLY_Z2 = 1.02e9,
    parameter real BUFFER_SUPPLY_P1 = 1.97e9,
    parameter real BUFFER_SUPPLY_P2 = 1.97e9,

    // trim ota with its integrator and vb filter: vb from x against xref, and from vsns and vdd through the replica
    parameter real TRIM_GAIN = 286.0,
    parameter real TRIM_Z1 = -4.31e5,
    parameter real TRIM_P1 = 3.53e5,
    parameter real TRIM_P2 = 1.51e6,
    parameter real TRIM_SENSE_GAIN = 1.0,
    parameter real TRIM_SENSE_Z1 = 2.34e8,
    parameter real TRIM_SENSE_P1 = 4.38e5,
    parameter real TRIM_SENSE_P2 = 2.07e8,
    parameter real TRIM_SUPPLY_GAIN = -3.73e-3,
    parameter real TRIM_SUPPLY_Z1 = 1.13e7,
    parameter real TRIM_SUPPLY_P1 = 4.17e5,
    parameter real TRIM_SUPPLY_P2 = 4.28e7,

    // pass sections and the output node
    parameter real GM_SLOW = 0.0576,
    parameter real GDS_SLOW = 1.76e-3,
    parameter real GM_FAST = 0.025,
    parameter real GDS_FAST = 3.44e-3,
    parameter real C_OUT = 300e-12,
    parameter real C_DRAINS = 1.18e-12,
    parameter real G_SENSE = 4.23e-4,
    parameter real G_SENSE_SUPPLY = -4.01e-5,
    parameter real G_SENSE_GATE = -3.2e-4
) (
    input real vdd,
    input real iload,
    input logic en,
    output real vout
);

  // states: vout, the soft-start reference, one per pole, and the trim integrator
  real vsoft = 0.0;
  real ea_w1 = 0.0, ea_w2 = 0.0, ea_y = 0.0, ea_dy = 0.0;
  real eas_w1 = 0.0, eas_w2 = 0.0, eas_y = 0.0, eas_dy = 0.0;
  real ig_w1 = 0.0, ig_w2 = 0.0, is_w1 = 0.0;
  real xs_w1 = 0.0, xs_w2 = 0.0;
  real xd_w1 = 0.0, xd_w2 = 0.0;
  real xg_w1 = 0.0, xg_w2 = 0.0;
  real xi_w1 = 0.0, xi_w2 = 0.0;
  real cp_w1 = 0.0, sp_w1 = 0.0;
  real b_w1 = 0.0, b_w2 = 0.0, b_w3 = 0.0;
  real bd_w1 = 0.0, bd_w2 = 0.0;
  real tr_integral = 0.0, tr_w1 = 0.0, tr_w2 = 0.0, tr_lead;
  real tv_w1 = 0.0, tv_w2 = 0.0, td_w1 = 0.0, td_w2 = 0.0;

  real gs, gf, x, xb, gpsr, vb, i_slow, i_fast, i_sense, i_load;
  real ea_input, d_vdd, d_vout, vdd_last;
  real ea_lead, eas_drive, eas_lead1, eas_lead2, ig_drive, ig_lead, is_drive;
  real tv_drive, tv_lead, td_drive, td_lead;
  real xs_drive, xs_lead, xd_drive, xd_lead, xg_drive, xg_lead, xi_drive, xi_lead, cp_drive;
  real b_drive, b_lead1, b_lead2, bd_drive, bd_lead1, bd_lead2;

  // square-law section matched to gm and gds at the operating point, with a triode knee that keeps the
  // operating point saturated
  function automatic real pass_current(input real vsg, input real vsd, input real i_op, input real gm,
                                       input real gds, input real vsg_op, input real vsd_op);
    real vov_op, vov, knee, share;
    vov_op = 2.0 * i_op / gm;
    vov = vsg - vsg_op + vov_op;
    if (vov <= 0.0 || vsd <= 0.0) return 0.0;
    knee = vov * (vsd_op < vov_op ? vsd_op / vov_op : 1.0);
    share = vsd >= knee ? 1.0 : vsd / knee * (2.0 - vsd / knee);
    return i_op * (vov / vov_op) ** 2 * share * (1.0 + gds / i_op * (vsd - vsd_op));
  endfunction

  initial begin
    vout = START_SETTLED ? VOUT_OP : 0.0;
    vdd_last = START_SETTLED ? VDD_OP : 0.0;
    vsoft = START_SETTLED ? VREF : 0.0;
    gs = START_SETTLED ? GS_OP : 0.0;
    gf = START_SETTLED ? GF_OP : 0.0;
  end

  // exact step of a first-order lag 1 / (1 + s/p)
  function automatic real lag(input real state, input real drive, input real pole);
    return state + (drive - state) * (1.0 - $exp(-pole * STEP));
  endfunction

  // (1 + s/z) / (1 + s/p) around the lag's state
  function automatic real lead(input real drive, input real state, input real zero, input real pole);
    return pole / zero * drive + (1.0 - pole / zero) * state;
  endfunction

  function automatic real clamp(input real value, input real low, input real high);
    return value < low ? low : (value > high ? high : value);
  endfunction

  // 1 / (1 + s/(w q) + (s/w)^2) with its output's time derivative, stepped semi-implicitly
  task automatic resonate(inout real value, inout real rate, input real drive, input real w, input real q);
    rate = rate + (w * w * (drive - value) - w / q * rate) * STEP;
    value = value + rate * STEP;
  endtask

  always #(STEP * 1e12) begin
    d_vdd = vdd - VDD_OP;
    d_vout = vout - VOUT_OP;

    if (!en) begin
      vsoft = 0.0;
      ea_w1 = 0.0; ea_w2 = 0.0; ea_y = 0.0; ea_dy = 0.0; eas_w1 = 0.0; eas_w2 = 0.0; eas_y = 0.0; eas_dy = 0.0;
      ig_w1 = 0.0; ig_w2 = 0.0; is_w1 = 0.0;
      xs_w1 = 0.0; xs_w2 = 0.0; xd_w1 = 0.0; xd_w2 = 0.0; xg_w1 = 0.0; xg_w2 = 0.0; xi_w1 = 0.0; xi_w2 = 0.0;
      b_w1 = 0.0; b_w2 = 0.0; b_w3 = 0.0; bd_w1 = 0.0; bd_w2 = 0.0;
      tr_integral = 0.0; tr_w1 = 0.0; tr_w2 = 0.0; tv_w1 = 0.0; tv_w2 = 0.0; td_w1 = 0.0; td_w2 = 0.0;

      // both gates held at vdd, the bias and the injection off, xb held at vss with XCC empty
      gs = vdd;
      gf = vdd;
      x = 0.0;
      xb = 0.0;
      cp_w1 = -COUPLING_GAIN * X_OP;
      sp_w1 = -XB_OP;
      gpsr = GPSR_OP;
      vb = VB_OP;
      i_sense = G_DIVIDER * vout;
    end else begin
      // soft start
      vsoft = lag(vsoft, VREF, 1.0 / SOFT_START_TAU);

      // error amplifier; its dominant pole is held between the rail and the clamp
      ea_input = vout - VOUT_OP * vsoft / VREF - EA_INPUT_SUPPLY * d_vdd;
      ea_w1 = clamp(lag(ea_w1, EA_GAIN * ea_input, EA_P1), -GS_OP, VDD_OP - SLOW_CLAMP_VSG - GS_OP);
      ea_w2 = lag(ea_w2, ea_w1, EA_P2);
      ea_lead = lead(ea_w1, ea_w2, EA_Z1, EA_P2);
      resonate(ea_y, ea_dy, ea_lead, EA_W1, EA_Q1);

      // supply through the output stage
      eas_drive = EA_SUPPLY_GAIN * d_vdd;
      eas_w1 = lag(eas_w1, eas_drive, EA_SUPPLY_P1);
      eas_lead1 = lead(eas_drive, eas_w1, EA_SUPPLY_Z1, EA_SUPPLY_P1);
      eas_w2 = lag(eas_w2, eas_lead1, EA_SUPPLY_P2);
      eas_lead2 = lead(eas_lead1, eas_w2, EA_SUPPLY_Z2, EA_SUPPLY_P2);
      resonate(eas_y, eas_dy, eas_lead2, EA_SUPPLY_W1, EA_SUPPLY_Q1);
      gs = clamp(GS_OP + ea_y + d_vdd - eas_y - eas_dy / EA_SUPPLY_Z3, 0.0, vdd - SLOW_CLAMP_VSG);

      // release pull-up, a follower from gf that overrides the clamp
      if (gs < gf - PULLUP_VGS) gs = gf - PULLUP_VGS;

      // injector gate
      ig_drive = INJECTOR_GATE_GAIN * d_vout;
      ig_w1 = lag(ig_w1, ig_drive, INJECTOR_GATE_P1);
      ig_lead = lead(ig_drive, ig_w1, INJECTOR_GATE_Z1, INJECTOR_GATE_P1);
      ig_w2 = lag(ig_w2, ig_lead, INJECTOR_GATE_P2);
      is_drive = INJECTOR_SUPPLY_GAIN * d_vdd;
      is_w1 = lag(is_w1, is_drive, INJECTOR_SUPPLY_P1);
      gpsr = GPSR_OP + ig_w2 + lead(is_drive, is_w1, INJECTOR_SUPPLY_Z1, INJECTOR_SUPPLY_P1);

      // trim loop: ota integrator on x against xref, and the replica preset following vsns and vdd
      tr_integral = tr_integral + TRIM_GAIN * ((x - X_OP) - XREF_RATIO * d_vout) * STEP;
      tr_w1 = lag(tr_w1, tr_integral, TRIM_P1);
      tr_lead = lead(tr_integral, tr_w1, TRIM_Z1, TRIM_P1);
      tr_w2 = lag(tr_w2, tr_lead, TRIM_P2);
      tv_drive = TRIM_SENSE_GAIN * d_vout;
      tv_w1 = lag(tv_w1, tv_drive, TRIM_SENSE_P1);
      tv_lead = lead(tv_drive, tv_w1, TRIM_SENSE_Z1, TRIM_SENSE_P1);
      tv_w2 = lag(tv_w2, tv_lead, TRIM_SENSE_P2);
      td_drive = TRIM_SUPPLY_GAIN * d_vdd;
      td_w1 = lag(td_w1, td_drive, TRIM_SUPPLY_P1);
      td_lead = lead(td_drive, td_w1, TRIM_SUPPLY_Z1, TRIM_SUPPLY_P1);
      td_w2 = lag(td_w2, td_lead, TRIM_SUPPLY_P2);
      vb = VB_OP + tr_w2 + tv_w2 + td_w2;

      // fvf: x from vsns, vdd, vb and gpsr
      xs_drive = FVF_SENSE_GAIN * d_vout;
      xs_w1 = lag(xs_w1, xs_drive, FVF_SENSE_P1);
      xs_lead = lead(xs_drive, xs_w1, FVF_SENSE_Z1, FVF_SENSE_P1);
      xs_w2 = lag(xs_w2, xs_lead, FVF_SENSE_P2);
      xd_drive = FVF_SUPPLY_GAIN * d_vdd;
      xd_w1 = lag(xd_w1, xd_drive, FVF_SUPPLY_P1);
      xd_lead = lead(xd_drive, xd_w1, FVF_SUPPLY_Z1, FVF_SUPPLY_P1);
      xd_w2 = lag(xd_w2, xd_lead, FVF_SUPPLY_P2);
      xg_drive = FVF_GATE_GAIN * (vb - VB_OP);
      xg_w1 = lag(xg_w1, xg_drive, FVF_GATE_P1);
      xg_lead = lead(xg_drive, xg_w1, FVF_GATE_Z1, FVF_GATE_P1);
      xg_w2 = lag(xg_w2, xg_lead, FVF_GATE_P2);
      xi_drive = FVF_INJECTOR_GAIN * (gpsr - GPSR_OP);
      xi_w1 = lag(xi_w1, xi_drive, FVF_INJECTOR_P1);
      xi_lead = lead(xi_drive, xi_w1, FVF_INJECTOR_Z1, FVF_INJECTOR_P1);
      xi_w2 = lag(xi_w2, xi_lead, FVF_INJECTOR_P2);
      x = clamp(X_OP + xs_w2 + xd_w2 + xg_w2 + xi_w2, 0.0, vout > 0.0 ? vout : 0.0);

      // coupling into xb
      cp_drive = COUPLING_GAIN * (x - X_OP);
      cp_w1 = lag(cp_w1, cp_drive, COUPLING_P1);
      sp_w1 = lag(sp_w1, SPLIT_GAIN * (gs - GS_OP), SPLIT_P1);
      xb = clamp(XB_OP + cp_drive - cp_w1 + sp_w1, 0.0, vdd);

      // buffer into the fast gate
      b_drive = BUFFER_GAIN * (xb - XB_OP);
      b_w1 = lag(b_w1, b_drive, BUFFER_P1);
      b_lead1 = lead(b_drive, b_w1, BUFFER_Z1, BUFFER_P1);
      b_w2 = lag(b_w2, b_lead1, BUFFER_P2);
      b_lead2 = lead(b_lead1, b_w2, BUFFER_Z2, BUFFER_P2);
      b_w3 = lag(b_w3, b_lead2, BUFFER_P3);
      bd_drive = BUFFER_SUPPLY_GAIN * d_vdd;
      bd_w1 = lag(bd_w1, bd_drive, BUFFER_SUPPLY_P1);
      bd_lead1 = lead(bd_drive, bd_w1, BUFFER_SUPPLY_Z1, BUFFER_SUPPLY_P1);
      bd_w2 = lag(bd_w2, bd_lead1, BUFFER_SUPPLY_P2);
      bd_lead2 = lead(bd_lead1, bd_w2, BUFFER_SUPPLY_Z2, BUFFER_SUPPLY_P2);
      gf = clamp(GF_OP + b_w3 + bd_lead2, 0.0, vdd);

      // current drawn from vsns by the common gate and the replicas
      i_sense = I_SENSE_OP + G_SENSE * d_vout + G_SENSE_SUPPLY * d_vdd + G_SENSE_GATE * (vb - VB_OP);
      i_sense = clamp(i_sense, 0.0, vout > 0.0 ? 1.0 : 0.0);
    end

    // pass sections into the output capacitor
    i_slow = pass_current(vdd - gs, vdd - vout, I_SLOW_OP, GM_SLOW, GDS_SLOW, VDD_OP - GS_OP, VDD_OP - VOUT_OP);
    i_fast = pass_current(vdd - gf, vdd - vout, I_FAST_OP, GM_FAST, GDS_FAST, VDD_OP - GF_OP, VDD_OP - VOUT_OP);
    i_load = vout > 0.0 ? iload : 0.0;
    // the drain junctions of both sections sit on vdd, so they couple the supply into vout
    vout = vout + ((i_slow + i_fast - i_load - i_sense) * STEP + C_DRAINS * (vdd - vdd_last)) / (C_OUT + C_DRAINS);
    vdd_last = vdd;
    if (vout < 0.0) vout = 0.0;
  end

endmodule
