Design review
=============

The plan was reviewed before any circuit was designed. Each line below is a failing case that the review or a later reading of the plan showed, with its severity, the fix in this design and the bench or run that covers it. Rows 1 to 13 are the first review, rows 14 and 15 the second, and rows 16 to 19 were found while the first cut was simulated. Rows C1 to C9 are the review of the first cut. Rows 20 to 27 are the review of the re-centred fast path, made on its proposal before it was simulated. Row 28 was found in its start-up waveforms, row 29 in the crossings run and row 30 on the extracted core. Rows D1 to D11 are the review of the regulator with its core and model, which put it through a load release and read each pass section's current after every transient. Rows E1 to E10 are the review of the coupled fast path, made on its proposal before it was simulated. Rows F1 to F8 are the review of the coupled fast path as built, which put it through sequences that no row covered, and rows G1 to G8 the review of the proposed large-signal paths (droop source, release sink, enable preset), made on the proposal before it was simulated. Row H1 was found by reading the voltage across every transistor, and row H2 by reading x for milliseconds after a release and a power-up.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A 200 um fast section gives only 5.4 to 6 mA of a 10 mA step at ss -40 C with gf at 0.25 V, and VOUT falls 133 to 140 mV.
     - serious
     - The fast section is 400 um at L = 0.15 um, sized at ss -40 C for the whole step with 0.3 V across it. The buffer pulls gf down at 0.27 to 0.35 V/ns in its own bench (buffer_block, signoff sim at the four corners).
     - undershoot at every corner (met at tt, ss_cold and ss_hot, 105.7 to 114.4 mV; missed at ff_hot for another cause, row 17)
   * - 2
     - At L = 0.15 um gds is near gm/6, so a minimum-length slow section alone gives 9 to 13 mS of ripple current.
     - serious
     - The slow section is 1500 um at L = 0.35 um. The injection is set by simulation for the least ripple at tt, where the fast gate over-follows vdd and cancels part of the fast section's own gds.
     - psr at every corner and both loads (met at tt and ss_hot; missed at ss_cold and ff_hot, see doc/failures.rst)
   * - 3
     - 10 mA over 0.2 S is 50 mV, the fast loop crosses at 106 to 119 MHz, and x and gf poles at three times the window leave 23 to 47 degrees.
     - serious
     - The fast loop crosses at 61 to 83 MHz at 10 mA in the signoff run of 2026-12-24. The buffer divider is over-compensated so its gain falls above about 20 MHz, and the buffer's output mirrors are 3 times.
     - phase_margin at every corner (least 48.8 degrees, at ss_cold and 10 mA)
   * - 4
     - With the vb filter starting at 0 V the fast section is parked for 60 us to 3 ms after power-up, and a load step then undershoots about 0.6 V.
     - serious
     - vb is preset by a replica of the common-gate device fed from vsns through a 200 kOhm, 10 pF filter. The tracking trim is a bounded current (2 to 18 uA) steered into the replica, and its integrator starts at the same point on power-up and on enable, where most of the trim flows in the replica: the fast-off side. A preset on the fast-on side let VOUT creep to 1.4 to 1.7 V within 20 us at 0.1 mA (see doc/failures.rst).
     - startup (met at every corner, 0.35 % or less); step_undershoot_mv, judged only from a settled VOUT (project row step_after_startup, missed: 174 to 200 mV)
   * - 5
     - A tracking crossover at 100 kHz sits on the slow-fast hand-over, peaks the output impedance and gives -13.5 dB near 54 kHz.
     - serious
     - The tracking OTA runs from about 5 nA with its output scaled by 1/80 into 10 pF, which puts the crossover at 0.42 to 6.2 kHz in the signoff run of 2026-12-24.
     - tracking_phase_margin (least 74.4 degrees), psr
   * - 6
     - Start-up figures judged against a later sample of the same transient read 100 % for a reference stuck at zero.
     - serious
     - startup and bias_start take an operating point of the same netlist with .nodeset at the designed values before a transient that starts from zero.
     - startup, bias_startup; a copy of the bias bench with its start-up device removed read 0.002 % or less at tt and ss_cold
   * - 7
     - Broken between gf and gfs in the closed regulator, the buffer's loop includes the fast and tracking loops.
     - serious
     - buffer_loop holds vsns for ac (1 kH and 1 F), runs the composite loop beside it, and scripts/crossings.py prints a margin only when the buffer crosses 0 dB exactly once above the composite crossover.
     - buffer_phase_margin; tests/test_crossings.py. A copy with 130 fF added on each of the buffer's output-stage gate nodes read 53.3 and 53.7 degrees at tt against 65.9 and 66.6, and with 0.8 pF it read 32.2 degrees at 0.1 mA and gave no figure at 10 mA (signoff sim buffer_loop, tt, schematic).
   * - 8
     - A model without the tracking loop read -29.7 dB where the circuit read -13.5 dB.
     - serious
     - The model is not built yet. It must close the tracking loop with the OTA's own gain and pole, and its bench must print the error at 30 kHz, 100 kHz, 1 MHz and 10 MHz.
     - model_agreement, model_psr (pending)
   * - 9
     - M_PSR biased in weak inversion gives a gain error of +0.16 at 85 C and -0.29 at -40 C.
     - minor
     - M_PSR is degenerated by R_D (5.8 kOhm of res_high_po) with its well on its source, so the injection is R_x over R_D, a ratio of like resistors.
     - psr at ss_cold and ff_hot; the crossings run is not done yet
   * - 10
     - M_PSR at twice its width cancels part of gds and can improve PSR, so a fault of that kind is not caught.
     - minor
     - The planted fault will set M_PSR at a tenth of its width. Not built yet.
     - fault_psr_width (pending)
   * - 11
     - 60 dB of loop gain leaves the EA 40 dB, so the swing of gs moves VOUT 6 to 9 mV.
     - minor
     - The EA alone has 73.8 to 74.7 dB from fb to gs over its whole output range at every corner (ea_block bench, signoff sim at the four corners).
     - regulation (0.84 mV or less), ea_block bench
   * - 12
     - vb had no place in the PSR budget.
     - minor
     - The vb filter is returned to vss and the OTA output does not drive vb directly. The psr bench prints vb_db, the largest ripple on vb from 10 kHz to 10 MHz: -40.6 dB at 10 mA and -38.9 dB at 0.1 mA at tt in the signoff run of 2026-12-24.
     - psr
   * - 13
     - The EA slews 6 V/us, not 20, and 0.5 dB of M_PSR gain allows an error of 0.059.
     - minor
     - The EA slews 5.2 to 10.9 V/us (ea_block bench), below 6 V/us only at ff_hot, and VOUT is within 0.18 % at 6 us at every corner. The injection is set by resistors, not by a 0.5 dB window.
     - ea_block bench, startup
   * - 14
     - An FVF gain of 10 needs 0.9 mS from 31 uA at ss -40 C, and gives only A_x of 4.
     - serious
     - A 67 uA NMOS sink from x runs in parallel with R_x and takes the injection current too, the common-gate device is 20 um wide for its gm, and the buffer has a gain of 1.5, so a modest A_x gives the fast-loop gain.
     - undershoot, phase_margin
   * - 15
     - No bench turns the regulator back on with EN while the supply is up, so an enable that works once per power-up passes.
     - serious
     - startup has a second regulator with vdd steady and EN low from 2 to 40 us, judged 5 us after EN rises against the same 2 %. bias_start has the same case against 90 %.
     - startup, bias_startup (met at every corner)
   * - 16
     - With gf held at gs, the fast section carries 60 to 84 % of 10 mA and 97 % at 0.1 mA, because its threshold is lower at L = 0.15 um, so the slow loop has almost no gain at light load.
     - serious
     - The tracking pair is sized 6 to 1, so it balances with gf 60 to 100 mV above gs over the corners (operating_point bench).
     - psr at 0.1 mA
   * - 17
     - At ff 85 C and 1.95 V the fast gate must rise to about 1.5 V at light load, but x must stay below vsns = 1.4 V for the common gate to conduct.
     - serious
     - The buffer has a gain of 1.5 set by a res_high_po divider (50 kOhm over 100 kOhm) between gfs and its feedback input. Near the top of the range the common gate still nears triode and the buffer's offset grew to 0.1 V (operating point at ff 85 C, 0.1 mA and 1.95 V, schematic, before the common gate was widened).
     - regulation at ff_hot (met), undershoot and psr at ff_hot (missed)
   * - 18
     - A gate filter for M_PSR at 40 kHz leaves light-load PSR at -12.6 dB near 35 kHz.
     - serious
     - M_PSR is a degenerated device whose gate is a replica referred to vsns, with no filter.
     - psr at 0.1 mA
   * - 19
     - The tracking plant rises to about 50 dB at light load, where the slow section carries little, and the loop crossed at 52 kHz with -32 degrees (early run with behavioural stand-ins for the EA and buffer).
     - serious
     - The OTA transconductance was cut by about 30.
     - tracking_phase_margin at 0.1 mA
   * - C1
     - The psr bench's window ``to=10meg`` dropped the 10 MHz point, so ss_hot at 10 mA read -26.16 dB where that point gives -25.71 dB.
     - serious
     - The PSR and droop measurements are written once (benches/measure_psr.inc, measure_droop.inc). The window reaches past both edges and each edge is also read with at= and folded into the worst figure.
     - tests/test_measurements.py: synthetic networks whose response rises to the 10 MHz edge, with a doubled ratio, an inverted ratio, swapped edges and the old window planted in copies, each rejected
   * - C2
     - At ss -40 C and 10 mA psr fell from -24.7 dB at 1.7 V to -17.5 dB at 1.95 V, because the injector's DC current came out of a fixed sink and the common-gate current fell from 34 to 22 uA.
     - serious
     - The sink and the buffer are fed from a gate-source drop over res_high_po, so the common gate keeps 48 to 78 uA over corners and loads (operating_point bench). ss -40 C at 1.95 V and 10 mA now reads -25.7 dB, still short.
     - psr_box (open)
   * - C3
     - At ff 85 C and 0.1 mA the slow section carried 6 of 246 uA and psr was -8.9 dB; the split hung on a 60 to 100 mV tracking offset whose sigma was 17 mV.
     - serious
     - The tracking pair and its mirrors are four times larger and the gf-side output mirror is 4 times the gs side, so gf sits about 50 mV higher and the slow section keeps 9.5 % at ff 85 C and 0.1 mA (operating_point bench). psr there is -28.0 dB (signoff run with ldo_core extracted).
     - psr at ff_hot, psr_mismatch
   * - C4
     - With the 10 MHz point included, 29 of 30 samples missed -26 dB at ss_cold and 10 mA.
     - serious
     - In part. With the divider capacitor set on the extracted core the 10 MHz edge reads -26.4 dB at ss_hot and -26.6 dB at ss_cold, but 6 of 30 samples at ss_cold and 14 at ss_hot still miss (signoff run with ldo_core extracted).
     - psr_mismatch (open)
   * - C5
     - Drawn parasitics on x, gf and the divider tap would take the margin at ss -40 C from 48.8 to 40.2 degrees.
     - serious
     - The estimates (25, 150 and 10 fF) went in first and took it to 39.0 degrees. The buffer's output cascode was removed and its bias made corner-stable, which gave 54.3 degrees with the estimates. The extracted core replaced them: 50.0 degrees at tt and 52.5 at ss_cold, and 45.8 degrees in the worst of 30 samples at tt.
     - phase_margin, phase_margin_mismatch, core:buffer_bandwidth
   * - C6
     - The constant-gm reference spread the supply current from 230 to 957 uA and the x level with it.
     - minor
     - The buffer's and FVF's currents come from the gate-source reference (0.87 to 1.10 of tt). The EA and M_PSR's replica stay on the constant-gm outputs.
     - supply current at every corner in the README
   * - C7
     - Netlist comments and documents quoted stale currents.
     - minor
     - Comments were brought back to the operating_point bench after the re-centring.
     - operating_point bench
   * - C8
     - The top level was written twice (benches/ldo_probe.inc) and the Tian lines three times.
     - minor
     - ldo_loops is the one top level with the loop-break ports and ldo wraps it. Tian's lines are in benches/tian.inc.
     - every loop bench
   * - C9
     - buffer_range was a ramp, not a dc sweep.
     - minor
     - buffer_range sweeps the buffer input with .dc at ss -40 C and 1.7 V, as the regulator connects it, with the regulators switched off for the sweep.
     - buffer_range
   * - 20
     - Common-gate gds at ff 85 C and 0.1 mA would stay above a quarter of 1/R_x with the proposed 28/0.5 um device.
     - serious
     - A common gate at 40/1 um was tried and put the tracking loop and injection out of tune (+9.8 dB at ff 85 C, 0.1 mA), so the 20/0.35 um device was kept. Its gds at light load is 0.04 to 0.065 mS against 1/R_x = 0.077 mS (operating_point bench), so x's conductance is still not set by R_x alone.
     - psr_box (open)
   * - 21
     - An 8 to 1 output mirror would starve the fast section at light load.
     - serious
     - The premise that the slow section already carried most of the light-load current did not hold (the fast section carried 97 % at ff 85 C). 2, 4 and 8 to 1 were run, and 4 to 1 was kept for the tt undershoot (doc/failures.rst).
     - psr, undershoot
   * - 22
     - Phase margin was already under 45 degrees at ss -40 C with the estimates, and the change added load on gf and x.
     - serious
     - The tracking pair reaches gf through 200 kOhm. The margin at 10 mA is 54.3 to 69.1 degrees over the corners with the estimates.
     - phase_margin at both loads and every corner
   * - 23
     - The headroom budgets used a light-load gf that the larger tracking offset moves.
     - minor
     - gf at ff 85 C and 0.1 mA is 1.495 V and x 0.959 V, 0.44 V under vsns (operating_point bench).
     - psr at ff_hot
   * - 24
     - No quiescent budget; the additions could reach 420 uA at tt.
     - minor
     - The sum is 395.6 uA at tt and 10 mA (supply bench). Of it, the bias takes 36 uA, the EA 33, the buffer and injector 247 and the tracking loop 12 from vdd, and the pass sections carry 67 uA more into the common gate, its replicas and the divider (a scratch copy of the top level with an ammeter on each block).
     - iq
   * - 25
     - Four times the pair area halves the offset sigma rather than taking it to 5 mV.
     - minor
     - Accepted. The split is held by the designed offset, and psr_mismatch checks it over 30 samples.
     - psr_mismatch
   * - 26
     - The gate-source reference's spread depends on the resistor's process spread.
     - minor
     - Measured: 4.30 to 5.43 uA over the four corners (0.87 to 1.10 of tt).
     - crossings run
   * - 27
     - The divider's capacitor ratio ignores the tap device's drain and the buffer input.
     - minor
     - Not changed. The divider is over-compensated on purpose for margin, and the extracted core carries the real loads.
     - core:buffer_bandwidth
   * - 28
     - Re-enable with the supply up at ff 85 C and 10 mA overshoots to 1.86 V (1.79 V in the first cut), and the 2 % figure at 5 us passed only by the ring's phase.
     - serious
     - The EA's reference is soft-started through 200 kOhm and 4.1 pF, and out1 is held low while disabled, so gs stays at vdd until the pair is in control. The peak is now 1.45 V at ff_hot and none at tt and ss_hot (doc/failures.rst).
     - startup (met at every corner)
   * - 29
     - At ss -40 C, 1.95 V and 10 mA VOUT oscillates between 1.33 and 1.48 V after power-up, because the tracking trim starts with the fast section near off and the slow loop alone has negative margin.
     - serious
     - Not fixed. A larger Miller capacitor did not close the lone slow loop (doc/failures.rst).
     - crossings run, listed open
   * - 30
     - The wiring on the divider tap is 31 fF, not 10 fF, so the divider capacitor no longer cancels its pole.
     - serious
     - The capacitor was set on the extracted core (5.2 um) for the 10 MHz rejection against the tt margin (doc/failures.rst).
     - psr, phase_margin with ldo_core extracted
   * - 31
     - The specification sizes M_PSR for 0 dB from the supply to the buffer input, but with the buffer's gain of 1.5 that puts 1.5 times the ripple on the fast gate, where 1 + gds/gm of the fast section (about 1.15) cancels its ripple current.
     - serious
     - The injection is sized at the gate instead. The psr bench prints both: the buffer input x follows the supply at -0.26 to -1.99 dB at 1 MHz, and the gate at 1.15 to 1.19 of it at 0.1 mA and 1.24 to 1.28 at 10 mA (signoff run with ldo_core extracted). The buffer needs its gain so that x stays under vsns at the light-load gate of ff 85 C, so the specification's 0 dB at the buffer input is not met, on purpose.
     - psr, x_1mhz_db and gate_1mhz of the psr bench
   * - D1
     - A 10 to 0.1 mA release in 5 ns latched VOUT at the supply (tt 1.797 V from 20 to 300 us), because the EA railed and the FVF alone had a net positive dc path: vb hung from vsns through the replica and the injector's dc current fell as vsns rose.
     - serious
     - The fast path is coupled: x reaches the buffer input xb through XCC (1.8 pF) and xb takes its dc from 0.8 of gs, so the FVF has no dc path to gf. The release no longer latches (settle_error_mv 0.09 to 0.17 mV from 5 to 30 us, schematic).
     - release_settle, release_overshoot
   * - D2
     - After a 0.1 to 10 mA step the fast section fell back to 65 to 320 uA for about 1 ms, because vb moved only with the tracking integrator, and the slow loop alone rang near 15 MHz.
     - serious
     - The split is the static relation gf = 1.2 gs + 50 mV, so the fast section returns to its share with the coupling corner. After the step at ff_hot VOUT is within 0.12 mV peak-to-peak from 2 us on (schematic).
     - step_settle, step_after_startup, startup_settle_box
   * - D3
     - The slow section carries 5.5 mA on a release and its 1500 um gate needs about 50 ns to rise.
     - serious
     - A release pull-up (XMPU, nfet_01v8_lvt 20/0.15 um from vdd, gate gf, source gs) lifts gs when the fast loop lifts gf, and a clamp on gs keeps the EA off its rail. The overshoot is 117 to 151 mV with ldo_core extracted, and wider pull-ups are recorded in doc/failures.rst.
     - release_overshoot (open)
   * - D4
     - At ff 85 C, 1.7 V and 10 mA the buffer's PMOS pair was out of saturation, and buffer_range counted a pair in triode as conducting.
     - serious
     - operating_point prints Vds - Vdsat of the buffer's input pairs and of the fast section. At that crossing XM3 now has 7.8 mV, XM4 50 mV and the fast section 59 mV (schematic), because xb sits at 0.8 of gs.
     - psr_box, operating_point bench
   * - D5
     - The core bench held vbg at 0.9 V at every corner, so VOUT sat at 1.20 to 1.56 V and the buffer's bandwidth was read away from its operating point.
     - serious
     - benches/core.sp guards VOUT within 70 mV of 1.4 V and sets its operating point at each corner.
     - core:buffer_bandwidth
   * - D6
     - Margin and undershoot were rows at the four corners only.
     - serious
     - phase_margin_box and undershoot_box run both supply and both temperature ends at every corner.
     - phase_margin_box, undershoot_box
   * - D7
     - The supply current rose to 581 uA at 0.1 mA and 1.95 V at tt, and no document gave it.
     - minor
     - The datasheet gives the supply current at both loads over the supply at every corner. The load-scaled bias stays later work.
     - datasheet, dc bench
   * - D8
     - With EN low the supply current is 9.9 uA at ff_hot, mostly the fast section's leakage.
     - minor
     - The datasheet gives it at every corner; the limit holds at tt.
     - shutdown, supply bench
   * - D9
     - Output noise had no figure, and the soft start's 200 kOhm added 46.5 of 242 uVrms.
     - minor
     - benches/noise.sp prints the integrated noise from 10 Hz to 10 MHz and the density at 1 kHz and 1 MHz at every corner. XSSW shorts the soft-start resistor 3 to 6 us after EN rises.
     - noise bench (no row), startup_box
   * - D10
     - Netlist comments contradicted the operating point (XMOT, XMTT, XMPSW).
     - minor
     - The comments follow the operating_point bench.
     - operating_point bench
   * - D11
     - Column-logic spikes (2 mA for 10 ns every 100 ns on 0.1 mA) were seen only on the model.
     - minor
     - benches/spikes.sp runs the case on the transistors for the datasheet (`make plots`): 40 to 52 mVpp over the corners with ldo_core extracted. It has no row.
     - spikes bench (no row)
   * - E1
     - At ff 85 C, 1.95 V and 0.1 mA a clamp at 15 uA would trip at steady state, since the slow section carries only 6 to 10 uA there, and VOUT would run to the supply.
     - serious
     - The clamp acts at about 2 uA, and the split divider gives the slow section 48 uA at ff_hot and 0.1 mA. Seen on the first schematic with a 5 uA trip and a 0.7 ratio, where VOUT sat at 1.686 V (operating points).
     - psr, dc
   * - E2
     - The clamp's own loop (replica, inverter, nmos sink) has three high-impedance nodes and no compensation.
     - serious
     - The inverter and sink were not built. The replica's drain drives a pfet that lifts out1, so XM7 brings gs down through the EA's own Miller loop. No ringing after the release at any corner (release bench, schematic); its margin was not measured with Tian's method.
     - release_settle
   * - E3
     - A release leaves about 53 pC of excess charge and 178 mV of overshoot with a 10 ns turn-off.
     - serious
     - Confirmed: 125 to 171 mV with the 20 um pull-up on the schematic (117 to 151 mV with ldo_core extracted), 112 to 138 mV at 120 um, which cost 3.3 degrees at ss_cold (doc/failures.rst).
     - release_overshoot (open)
   * - E4
     - Cc in series with the buffer input loads x with about 95 fF, which would take the margin at ss_cold under 45 degrees.
     - serious
     - The bottom plate is on xb and the split divider reaches xb through 50 kOhm (XRISO). On the extracted core the margin at ss_cold and 10 mA is 45.4 degrees after the attempts in doc/failures.rst, section Margin on the extracted core.
     - phase_margin with ldo_core extracted
   * - E5
     - With EN low xb sits at vdd and x at 0 V, so the coupling capacitor starts at -1.2 V and the fast section is off for 5 to 7 us after enable.
     - serious
     - XMTPLOW holds xb at vss with EN low, and a transmission gate opens the top of the split divider.
     - startup (re-enable case), startup_box
   * - E6
     - Centring x at 0.6 V adds 11 to 15 uA of current in R_x, which takes iq near the limit.
     - minor
     - x is centred at the lower of 0.8 of gs and 0.8 V, the trim tail is cut from 16 to 8 uA and the injector's replica to 2.5 uA. iq is 417.5 uA at tt (schematic).
     - iq
   * - E7
     - The 3 MOhm gs divider draws 0.6 uA with EN low.
     - minor
     - The divider is opened at its top and foot with EN low; 0.04 uA at tt.
     - shutdown
   * - E8
     - With XMREP hung from vsns vb carries VOUT's ripple below 81 kHz, so the plan's 40 dB aim for vb does not hold as written.
     - minor
     - Accepted. The common gate sees vsns - vb, which is what sets the FVF. The psr bench prints vb_db.
     - psr
   * - E9
     - The divider's Thevenin resistance adds to the coupling resistor, so the corner is lower than stated.
     - minor
     - The coupling resistor is the divider itself (250 kOhm over 1 MOhm) with XRISO, 250 kOhm at xb, so the corner is about 350 kHz.
     - psr, step_settle
   * - E10
     - An nfet_01v8 switch across the soft-start resistor barely conducts at 0.9 V at ss -40 C, and an RC delay misses a short EN pulse.
     - minor
     - The switch is an nfet_01v8_lvt, and its delay node is reset by EN low.
     - startup_box, noise bench
   * - F1
     - A 10 to 0.1 mA release followed 0.5 to 3 us later by a 0.1 to 10 mA step undershot by up to 377 mV at ss_cold (VOUT 1.0215 V at a 2 us gap), with both sections near off when the step came.
     - serious
     - The droop source in ldo_assist sources VOUT whatever state the gates are in. On the new bench the worst case fell from 1098 to 201 mV at ss_cold and from 353 to 165 mV at tt (ldo_core extracted). After a release vb still carries the overshoot through its 2 us filter, so x sits low and clips at the step. A longer vb filter with diode bypasses (1 MOhm) and a higher gs clamp (10 uA) were tried and were worse (doc/failures.rst).
     - step_after_release (open)
   * - F2
     - Supply rejection missed between the specified loads: -23.8 dB at 1 mA at ss_cold and -18.8 dB at 1 mA at ss -40 C 1.95 V.
     - serious
     - Not mended. The slow gate's following of vdd at 10 MHz and the fast section's share at mid loads were not changed.
     - psr_mid, psr_box at five loads (open)
   * - F3
     - Re-enable with the supply up and 10 mA overshot to 1.669 V at ff_hot, because xb starts at vss and the buffer drives gf down before the loops hold it.
     - serious
     - ldo_delay enables the core 1.4 us after EN, and the release pull-up is opened until then, so the slow loop starts alone behind the soft start. The peak at 0.1 mA fell to 1.8 % at tt and under 0.2 % at ss_hot and ff_hot. It is still 15 % at ss_cold and 0.1 mA, where the ea slews gs past its value, and 7 to 10 % at 10 mA when the core comes on. A preset of xb at vdd was tried and dropped.
     - startup_peak, startup_peak_box (open); startup (met)
   * - F4
     - The release benches missed the dip after the peak: 46.6 mV at ss_cold 1.64 us after the edge.
     - serious
     - release_settle now starts 1 us after the edge and release_dip reads the fall from the peak onward. Once the soft-start bypass has closed, the gs clamp acts near 5 uA instead of 2 uA, so gs winds up less while VOUT is over 1.4 V; the dip is 25.4, 30.5, 28.1 and 14.5 mV at tt, ss_cold, ss_hot and ff_hot (release bench, ldo_core extracted, CI run of 02cab43; doc/failures.rst, Dip after a release).
     - release_settle, release_dip (open)
   * - F5
     - The release row started from a settled 10 mA point, which hid 139 to 159 mV of overshoot after a real step.
     - serious
     - The release bench steps 0.1 to 10 mA and releases 10 us later. The release sink takes a few tenths of a mA for 20 ns and lowers the peak by up to 13 mV.
     - release_overshoot (open)
   * - F6
     - Rows at the box ends missed interior points by up to 1.7 dB and 4.8 degrees.
     - minor
     - Not mended. The fast loop's gain was not made flat over temperature.
     - psr_box, phase_margin_box (open)
   * - F7
     - CI ran for about 50 minutes.
     - minor
     - Not mended in this change.
     - README, CI time
   * - F8
     - The model holds at one load only.
     - minor
     - Not mended in this change.
     - model_large_signal (open)
   * - G1
     - A charge-driven droop source on 5 pF with 0.5 uA standing current acts only after VOUT has fallen about 95 mV, because the common gate's current rises by e per 35 mV and the gate must fall a threshold.
     - serious
     - Confirmed: with 5 pF the undershoot did not move. The kept source has 15 pF and 5 uA and carries 1 to 6 mA after about 10 ns, which lifts the plateau but not the first minimum.
     - undershoot (open), operating_point bench (droop source 0.4 uA or less at rest)
   * - G2
     - The release sink has the same dead zone, and a strong pull-down on r takes its charge back.
     - serious
     - Confirmed: with 10 uA on r the gate reached 0.46 V. The kept sink has 7 uA on r and 60 um, and lowers the overshoot at ff_hot from 150 to 141 mV on the settled bench.
     - release_overshoot (open)
   * - G3
     - gf rails on every release, so the pull-up still lifts gs and the step after a release still finds x low.
     - serious
     - Confirmed. The droop source carries the step instead. The higher clamp that the review proposed made the 2 us gap worse at tt (VOUT 1.2167 V against 1.2375 V) and was dropped.
     - step_after_release (open)
   * - G4
     - An xb preset at vdd keeps the fast loop off for 1.1 to 1.4 us and does nothing on the supply ramp.
     - serious
     - Confirmed in part: the preset lowered the re-enable peak at ff_hot (1.672 to 1.540 V) and raised it at tt and ss_cold. It was dropped for the delayed core enable (F3).
     - startup_peak (open)
   * - G5
     - The droop source's leakage at ff 85 C was not shown to be under 1 uA.
     - minor
     - 0.39 uA at ff 85 C and 1.95 V, 0.21 uA at 1.7 V (operating_point bench, schematic).
     - operating_point bench
   * - G6
     - The EN-low state of the charge-pump nodes was not defined.
     - minor
     - d is held at vdd and r at vss with EN low. On enable the droop source fired through a, which starts at vss, and took the re-enable peak at tt and 0.1 mA from 17.7 to 27.5 %, so XMN1's gate now comes up through 500 kOhm and 2 pF.
     - startup_peak
   * - G7
     - Start-up leaves a above its rest level, so the droop source is disarmed for several microseconds.
     - minor
     - Accepted: a returns at 0.33 V/us, and the step 20 us after power-up finds it armed.
     - step_after_startup (open)
   * - G8
     - The margin at ss_cold has 0.005 degrees to spare, so the paths must be judged on the margin row itself.
     - minor
     - With both paths the margin at ss_cold and 10 mA is 45.20 degrees and psr at ss_hot -26.46 dB (loop and psr benches, ldo_core extracted). F2 is untouched.
     - phase_margin, psr
   * - H1
     - With EN low, VOUT's fall carried the assist's capacitor plates under vss, and enable edges pulled tail and start-up nodes under it: 2.2 to 2.9 V across transistors.
     - serious
     - Each node is held or clamped.
     - device_voltage, device_voltage_ramp (open at ff_hot)
   * - H2
     - The datasheet said the share returns within 2 us and the trim loop never interacts; x takes milliseconds after a release or enable, with the undershoot, and at ff_hot the rejection, worse meanwhile.
     - serious
     - Datasheet corrected.
     - step_after_release (open)
