`timescale 1ps / 1fs

// real-number model of ldo: the small-signal analysis of each loop as state equations, with large-signal limits
module ldo_model #(
    parameter real STEP = 10e-12,
    // start at the operating point with the reference up, as a nodeset would
    parameter bit START_SETTLED = 1'b0,

    // operating point
    parameter real VDD_OP = 1.8,
    parameter real VOUT_OP = 1.4,
    parameter real GS_OP = 0.66,
    parameter real GF_OP = 0.80,
    parameter real X_OP = 0.43,
    parameter real VB_OP = 0.97,
    parameter real I_SLOW_OP = 5.5e-3,
    parameter real I_FAST_OP = 4.6e-3,
    parameter real I_SENSE_OP = 56e-6,
    parameter real ILOAD_OP = 10e-3,

    // divider, which is part of the sense current while enabled, and reference
    parameter real G_DIVIDER = 2.4e-6,
    parameter real VREF = 0.9,
    parameter real SOFT_START_TAU = 0.82e-6,

    // error amplifier with the divider, vout to gs loaded by the slow gate
    parameter real EA_GAIN = 4300.0,
    parameter real EA_Z1 = 2.7e7,
    parameter real EA_P1 = 3.7e3,
    parameter real EA_P2 = 8.5e7,
    parameter real EA_P3 = 8.5e7,
    // supply at the pair's input, and through the output stage to the slow gate-source voltage
    parameter real EA_INPUT_SUPPLY = 1e-3,
    parameter real EA_SUPPLY_GAIN = 0.03,
    parameter real EA_SUPPLY_Z1 = 8.5e6,
    parameter real EA_SUPPLY_Z2 = 8.5e6,
    parameter real EA_SUPPLY_P1 = 8.1e5,
    parameter real EA_SUPPLY_P2 = 6.5e11,

    // fvf: x from vsns, vdd and the common-gate gate vb
    parameter real FVF_SENSE_GAIN = 3.3,
    parameter real FVF_SENSE_Z1 = 1.2e8,
    parameter real FVF_SENSE_P1 = 9.6e7,
    parameter real FVF_SENSE_P2 = 2.2e9,
    parameter real FVF_SUPPLY_GAIN = 0.97,
    parameter real FVF_SUPPLY_Z1 = 9.1e7,
    parameter real FVF_SUPPLY_P1 = 7.3e7,
    parameter real FVF_SUPPLY_P2 = 1.0e9,
    parameter real FVF_GATE_GAIN = -3.9,
    parameter real FVF_GATE_Z1 = 1.2e8,
    parameter real FVF_GATE_P1 = 9.6e7,
    parameter real FVF_GATE_P2 = 1.7e9,

    // buffer: gf from x, loaded by the fast gate, and from vdd
    parameter real BUFFER_GAIN = 1.28,
    parameter real BUFFER_Z1 = 6.5e11,
    parameter real BUFFER_Z2 = 1.3e8,
    parameter real BUFFER_P1 = 1.5e9,
    parameter real BUFFER_P2 = 1.5e9,
    parameter real BUFFER_P3 = 1.8e8,
    parameter real BUFFER_SUPPLY_GAIN = 0.086,
    parameter real BUFFER_SUPPLY_Z1 = 3.3e8,
    parameter real BUFFER_SUPPLY_Z2 = 3.3e8,
    parameter real BUFFER_SUPPLY_P1 = 6.5e11,
    parameter real BUFFER_SUPPLY_P2 = 6.5e11,

    // tracking ota with its integrator and vb filter: vb from gf - gs, and from vsns through the replica
    parameter real TRACK_GAIN = 770.0,
    parameter real TRACK_P1 = 1.26e5,
    parameter real TRACK_SENSE_GAIN = 0.99,
    parameter real TRACK_SENSE_Z1 = 1.3e8,
    parameter real TRACK_SENSE_P1 = 4.1e5,
    parameter real TRACK_SENSE_P2 = 6.5e11,

    // pass sections and the output node
    parameter real GM_SLOW = 0.050,
    parameter real GDS_SLOW = 1.35e-3,
    parameter real GM_FAST = 0.031,
    parameter real GDS_FAST = 4.6e-3,
    parameter real C_OUT = 300e-12,
    parameter real C_DRAINS = 1.2e-12,
    parameter real G_SENSE = 3.6e-4,
    parameter real G_SENSE_SUPPLY = -2.5e-5,
    parameter real G_SENSE_GATE = -3.2e-4
) (
    input real vdd,
    input real iload,
    input logic en,
    output real vout
);

  // states: vout, the soft-start reference, one per pole, and the tracking integrator
  real vsoft = 0.0;
  real ea_w1 = 0.0, ea_w2 = 0.0, ea_w3 = 0.0;
  real eas_w1 = 0.0, eas_w2 = 0.0;
  real xs_w1 = 0.0, xs_w2 = 0.0;
  real xd_w1 = 0.0, xd_w2 = 0.0;
  real xb_w1 = 0.0, xb_w2 = 0.0;
  real b_w1 = 0.0, b_w2 = 0.0, b_w3 = 0.0;
  real bd_w1 = 0.0, bd_w2 = 0.0;
  real tr_integral = 0.0, tr_w1 = 0.0;
  real tv_w1 = 0.0, tv_w2 = 0.0;

  real gs, gf, x, vb, i_slow, i_fast, i_sense, i_load;
  real ea_input, d_vdd, d_vout, vdd_last;
  real ea_lead, eas_drive, eas_lead1, eas_lead2, tv_drive, tv_lead;
  real xs_drive, xs_lead, xd_drive, xd_lead, xb_drive, xb_lead;
  real b_drive, b_lead1, b_lead2, bd_drive, bd_lead1, bd_lead2;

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

  always #(STEP * 1e12) begin
    d_vdd = vdd - VDD_OP;
    d_vout = vout - VOUT_OP;

    if (!en) begin
      vsoft = 0.0;
      ea_w1 = 0.0; ea_w2 = 0.0; ea_w3 = 0.0; eas_w1 = 0.0; eas_w2 = 0.0;
      xs_w1 = 0.0; xs_w2 = 0.0; xd_w1 = 0.0; xd_w2 = 0.0; xb_w1 = 0.0; xb_w2 = 0.0;
      b_w1 = 0.0; b_w2 = 0.0; b_w3 = 0.0; bd_w1 = 0.0; bd_w2 = 0.0;
      tr_integral = 0.0; tr_w1 = 0.0; tv_w1 = 0.0; tv_w2 = 0.0;

      // both gates held at vdd, the bias and the injection off
      gs = vdd;
      gf = vdd;
      x = 0.0;
      vb = VB_OP;
      i_sense = G_DIVIDER * vout;
    end else begin
      // soft start
      vsoft = lag(vsoft, VREF, 1.0 / SOFT_START_TAU);

      // error amplifier; its dominant pole is held inside the rails
      ea_input = vout - VOUT_OP * vsoft / VREF - EA_INPUT_SUPPLY * d_vdd;
      ea_w1 = clamp(lag(ea_w1, EA_GAIN * ea_input, EA_P1), -GS_OP, vdd - GS_OP);
      ea_w2 = lag(ea_w2, ea_w1, EA_P2);
      ea_lead = lead(ea_w1, ea_w2, EA_Z1, EA_P2);
      ea_w3 = lag(ea_w3, ea_lead, EA_P3);

      // supply through the output stage
      eas_drive = EA_SUPPLY_GAIN * d_vdd;
      eas_w1 = lag(eas_w1, eas_drive, EA_SUPPLY_P1);
      eas_lead1 = lead(eas_drive, eas_w1, EA_SUPPLY_Z1, EA_SUPPLY_P1);
      eas_w2 = lag(eas_w2, eas_lead1, EA_SUPPLY_P2);
      eas_lead2 = lead(eas_lead1, eas_w2, EA_SUPPLY_Z2, EA_SUPPLY_P2);
      gs = clamp(GS_OP + ea_w3 + d_vdd - eas_lead2, 0.0, vdd);

      // tracking loop: ota integrator on gf - gs, and the replica preset following vsns
      tr_integral = tr_integral + TRACK_GAIN * ((gf - GF_OP) - (gs - GS_OP)) * STEP;
      tr_w1 = lag(tr_w1, tr_integral, TRACK_P1);
      tv_drive = TRACK_SENSE_GAIN * d_vout;
      tv_w1 = lag(tv_w1, tv_drive, TRACK_SENSE_P1);
      tv_lead = lead(tv_drive, tv_w1, TRACK_SENSE_Z1, TRACK_SENSE_P1);
      tv_w2 = lag(tv_w2, tv_lead, TRACK_SENSE_P2);
      vb = VB_OP + tr_w1 + tv_w2;

      // fvf: x from vsns, vdd and vb
      xs_drive = FVF_SENSE_GAIN * d_vout;
      xs_w1 = lag(xs_w1, xs_drive, FVF_SENSE_P1);
      xs_lead = lead(xs_drive, xs_w1, FVF_SENSE_Z1, FVF_SENSE_P1);
      xs_w2 = lag(xs_w2, xs_lead, FVF_SENSE_P2);
      xd_drive = FVF_SUPPLY_GAIN * d_vdd;
      xd_w1 = lag(xd_w1, xd_drive, FVF_SUPPLY_P1);
      xd_lead = lead(xd_drive, xd_w1, FVF_SUPPLY_Z1, FVF_SUPPLY_P1);
      xd_w2 = lag(xd_w2, xd_lead, FVF_SUPPLY_P2);
      xb_drive = FVF_GATE_GAIN * (vb - VB_OP);
      xb_w1 = lag(xb_w1, xb_drive, FVF_GATE_P1);
      xb_lead = lead(xb_drive, xb_w1, FVF_GATE_Z1, FVF_GATE_P1);
      xb_w2 = lag(xb_w2, xb_lead, FVF_GATE_P2);
      x = clamp(X_OP + xs_w2 + xd_w2 + xb_w2, 0.0, vout > 0.0 ? vout : 0.0);

      // buffer into the fast gate
      b_drive = BUFFER_GAIN * (x - X_OP);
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
