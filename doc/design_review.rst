Design review
=============

The plan was reviewed once before design work, as three independent readings that each worked concrete cases through it: ordinary operation, limits and mode changes, and budgets with the CPU time. Nothing was simulated in that round. Each finding was fixed in the plan, and no limit of the specification was eased. The table keeps each finding with the test or run that covers it. A run named here is one bench of ``signoff/barley_quad.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - The well loop cannot hold core current across the supply range: at ss, 1.62 V, 85 C it would need 0.24 to 0.8 V of forward bias, at ff, 1.98 V it rests at VDD, and with 0.05 V of forward bias at ss_cold the start-up gain is about 0.9.
     - blocks rows
     - The loop trims process and temperature near typical only. A temperature-shaped clamp allows about 0.35 V at -40 C and at most 0.05 V at 85 C, and the core is sized to start on the clamp at ss_cold.
     - bias_loop prints the loop's limit flags and the forward bias; function prints the forward bias at every corner; junction_forward at 85 C; startup at ss_cold.
   * - R2
     - The junction-limited well swing and the body-effect ratio give a coupling ratio of 0.025 to 0.066, and a phase error of 2.3 to 11 deg.
     - blocks a row
     - Coupling ratio 0.04 to 0.06 with the well divider sized at ff_hot, tank mismatch at most 1e-4, PMOS share of gm at least 0.6, buffer delay mismatch counted.
     - phase_error over 30 samples; the coupling-ratio run is not built yet (listed in signoff/pending).
   * - R3
     - The drain-well and gate-well capacitances cancel, so the coupling has almost no phase, and the noise seed decides the sense.
     - risks rows
     - Core I starts before core Q, and the coupling path has a designed phase. Each well is driven through a MIM and two RC sections that lag it 77 to 126 deg behind its driving tank node, which leaves 29 to 145 deg of net lag after the PMOS's own triode lead; with no lag in the path the cores lock 20 to 60 deg away from quadrature.
     - startup at ss_cold over 10 samples; wrong_sense at ss_cold and ff_hot, codes 0 and 15, VTUNE 0.3 and 1.5 V; the planted fault uncrossed_q_wells.
   * - R4
     - The varactors tune downward, so a margin taken from f(VTUNE high) fails for every code that covers the band.
     - blocks a row
     - margin_mhz is min(f_max - 2.4835 GHz, 2.400 GHz - f_min) over the VTUNE sweep at -40 and 85 C; trim and model use the same convention; Kvco is stated as negative.
     - trim; tests/test_trim.py with both tuning slopes and both code orders.
   * - R5
     - With the varactor gates near 0 V the oxide sees up to 2.1 V at VTUNE 1.5 V, and a higher gate bias puts the gates in accumulation at VTUNE 0.3 V, so Kvco changes sign.
     - risks a row
     - Gate swing near 0.45 V peak at the largest amplitude, gates biased at VSS.
     - oxide_voltage (a row of the project's own at 1.98 V); trim counts the sign changes of Kvco.
   * - R6
     - A tail-less core draws 1.4 to 2 times its quiescent current when oscillating, and a buffer takes 1.5 to 2.2 mW, so power reaches 19 to 27 mW.
     - risks a row
     - Cores budgeted at their oscillating average, buffers at 1.8 mW each, 16.5 mW in all.
     - power; function prints the total power.
   * - R7
     - A VWELL filter slow enough to cut 1 MHz noise makes every enable settle in more than 370 ns, and at power-up it starts at 0 V and forward-biases the wells. A t90 taken before the bias settles reads early.
     - risks rows
     - A noise budget of 50 nV per root Hz on VWELL instead of a filter claim; VWELL held at VDD while the reference is not running, power-up included; t90 taken against a final value at least five bias time constants later, failing if the amplitude still moves.
     - startup; bias_startup from EN and from a supply ramp; bias_loop prints the VWELL noise; pnoise prints the VWELL share.
   * - R8
     - ISF injection at 22 to 30 nodes and 32 phases makes the whole sign-off run 2.2 to 9 core-hours.
     - blocks a row
     - ISF at the four tank nodes and four wells, 16 phases, one run a corner, other sources referred through .noise; no planted fault on phase_noise or phase_error.
     - CI run time, recorded in the README.
   * - R9
     - With half an LSB and the trim's prediction error on each side, a 170 MHz code range leaves -5 to +8 MHz of margin.
     - risks a row
     - At least 190 MHz a code, bank DNL under 0.25 LSB, 10 MHz of margin a side.
     - trim at three supplies a corner.

Second round
------------

Revision 2 of the plan followed the first whole-circuit landing, and one independent reading worked cases through its changes: the coupling network, the start order, the well level and its filter, the phase-error and tuning budgets, and the CPU plan. Nothing was simulated in that reading. A separate reading of the plan and the specification found further cases (S1 to S5). Nothing was simulated in that reading either. Each case held for the plan, and S1, S2, S4 and S5 are open until the parts they concern are built, each with its row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R10
     - A filter slow enough to cut 1.6 uV to 15 nV at 1 MHz, released while the loop still moves, traps up to 0.1 V of well level that drains for about 80 us. Bypassed, its capacitor puts a pole inside the loop.
     - blocks rows
     - The bypass opens on a timer after the loop has settled. The filter sits on the gate of a separate well stage that copies the loop's current, so neither its capacitor nor the wells load the loop, and the wells' DC current never flows through the filter resistor (change C4). The anti-windup (change C7) brought the loop's settling within 60 ns at every corner.
     - bias_loop prints the margin in both filter states; bias_startup prints release_error_mv at every corner; function fails if VWELL moves more than 5 mV in its window.
   * - R11
     - One RC section passes at most 1/(w R C_well) of its drive, so a larger series resistor for more lag cuts the coupling by about 30 %.
     - blocks a row
     - Two RC sections, sized with the well capacitance, give 33 to 145 deg of net lag with the well swing near its junction limit at ff_hot.
     - coupling_phase at every corner and at both crossings; well_swing_hot; phase_error over 30 samples.
   * - R12
     - The temperature drift at both ends of the tuning range needs about 250 MHz a code, not 190.
     - blocks a row
     - Each code tunes at least 250 MHz; the trim sweeps the chosen code at both temperature ends.
     - trim at three supplies a corner (the trim performed once at 1.8 V and 27 C comes with the trim work).
   * - R13
     - A start delay built as an RC is only partly discharged by a 100 ns EN low, so core Q is released early on re-enable and the seed decides the sense.
     - blocks a row
     - Core Q is released by a detector on core I's tank through a latch, and EN low clears the latch, the detector's hold and every timer at once.
     - restart_time at ss_cold.
   * - R14
     - Each 20 kOhm well feed makes 18 to 20 nV per root Hz, so a 15 nV limit at the wells fails with a noiseless loop.
     - risks a row
     - The 15 nV limit sits on the filtered VWELL, and the four feeds are budgeted apart and counted by the estimator. The feeds are now 5 kOhm (about 9 nV each), so the wells follow VWELL within about 5 ns.
     - bias_loop prints vwell_noise_nv of the filtered node; pnoise prints the well-network share.
   * - S3
     - Core Q released a few ns after core I grows from noise at ss_cold, and with a lock time constant of about 30 ns or more a start near the wrong mode takes past 100 ns.
     - blocks a row
     - Core Q is released only once core I has reached more than half its amplitude (60 to 100 %), and its tank is held at its DC balance until then (R16), so it comes up near the net coupling phase and closes on quadrature with the lock time constant.
     - startup_time at ss_cold over 10 samples; restart_time.
   * - S1
     - Every row runs on the schematic, which has no layout asymmetry. A drawn core whose two tanks differ by 0.1 % in capacitance would miss the phase-error limit, and a layout edit that breaks LVS would still pass.
     - blocks rows
     - qvco_core gets a configuration of kind analog (DRC, LVS and extraction on every landing), and its layout key makes phase_noise and phase_error simulate the extracted core in the whole circuit.
     - qvco_core_layout in signoff/pending until the core is drawn.
   * - S2
     - The trim bench picks a code at each supply, so a part trimmed once is never swept over supply, and the tuning budget has no term for supply pushing.
     - blocks a row
     - The code is picked at 1.8 V and 27 C and then swept at the run's own supply at -40 and 85 C. The supply pushing is added to the tuning budget.
     - trim_once in signoff/pending until the trim bench is rebuilt.
   * - S4
     - Impulses 5 ns apart in one run are neither injected from nor read in a settled state, because the I-Q phase relaxes with the lock time constant (5 to 7.5 ns by the coupling bench), so each reading mixes the two cores' shares and earlier impulses.
     - risks a row
     - Each impulse starts from a saved settled state and is read after several lock time constants, with a coupled-tank test of known answer for the estimator.
     - pnoise_settled_state in signoff/pending until the estimator is completed.
   * - S5
     - Noise that moves the frequency through the varactor gates and the switched rails is missing from the estimate, about 3 dB at a steep tuning slope.
     - risks a row
     - Impulses at the varactor gates and switched rails too, each followed until its node has recovered, at the VTUNE of the steepest slope.
     - pnoise_paths in signoff/pending until the estimator is completed.

Later changes
-------------

These changes were made during design, after the round above. They have not had an independent review yet, which signoff/pending lists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - C1
     - With the planned 3 nH tank the start-up gain at ss_cold on a 0.35 V clamp is below 1.3 for a core that stays within the power budget at tt.
     - blocks a row
     - Tank inductor raised to 6.2 nH differential (Rp near 930 Ohm), which also centres code 8 at 2.45 GHz without fixed padding capacitance.
     - startup at ss_cold; function at every corner.
   * - C2
     - An off band-bank bottom plate follows the tank swing, so pulled to VDD it puts 2.9 V across the switch oxide at ff_hot.
     - risks a row
     - Off bottoms are held at a mid-rail divider, on bottoms at VSS.
     - oxide_voltage covers the core and varactor devices only; the bank bottoms are not printed yet.
   * - C3
     - A loop-gain bench needs a break inside the bias, and a test source in the product netlist is not acceptable.
     - blocks a row
     - The bias senses its loop output on a pin of its own (VSENSE), which the top level ties to VLOOP; the bench breaks the loop between the two pins.
     - bias_loop.
   * - C4
     - A well-level filter in series with the wells carries their DC current (10 to 20 nA, either sign), so its resistor sets the level and the release shifts it by tens of mV; bypassed, its capacitor slows the loop.
     - blocks rows
     - The loop drives only its own small output and the replica's well. A copy of its pull-down current drives an eight-unit well stage through a gate filter (7.6 MOhm, 3 pF MOS capacitance) that a native follower precharges while bypassed, and the bypass also holds the filter resistor's taps.
     - bias_loop (margin, noise of the filtered node, power); bias_startup (release_error_mv at every corner and after a supply ramp); function fails if VWELL moves more than 5 mV in its window.
   * - C5
     - With core Q off, core I's swing reaches core Q's tank through its wells and its PMOS drain junctions and seeds it on the Q-leading side, so at ff, -40 C, 1.98 V the whole circuit locks with Q leading.
     - blocks a row
     - A PMOS shorts core Q's two wells together until its release; an identical off device across core I's wells keeps the loads equal.
     - function_ff_cold; startup at ss_cold; coupling (well swing at ff_hot).
   * - C6
     - VTUNE, fed through the bench's 1 kOhm with only the varactor wells on it, carries both cores' varactor second harmonics, which cancel only in exact quadrature, so it couples the cores a second time: ss, 85 C locks at 62 degrees and wrong_sense stays Q-leading at ff_hot, code 0, VTUNE 0.3 V.
     - blocks rows
     - A 4 pF MIM from VTUNE to VSS inside qvco_core.
     - wrong_sense at twelve points; function and pnoise at ss, 85 C.
   * - C7
     - The loop's comparison node winds up to the rail while the clamp is still rising after EN, so the loop settles in 78 ns at tt.
     - blocks a rule (settling within 60 ns)
     - A low-threshold PMOS from the comparison node to VSS, gated by the clamp, holds that node one PMOS drop above the clamp. The MIM on the node and its pull-up to VDD are removed.
     - bias_startup prints t_settle_en_ns at every corner, read against 60 ns (its row holds 1000 ns); bias_loop (margin at tt).
   * - C8
     - The PMOS mirror that copies the loop current into the well stage sees 0.6 V more drain voltage on its diode than on its output at ss_cold, so the wells sit 16 to 21 mV short of the loop.
     - blocks a rule (start level)
     - A PMOS with its gate on VSS in series with the mirror's diode holds the diode's drain near the output's.
     - bias_startup (fwd_v against the loop output, t_start_ns at ss_cold).
   * - C9
     - The eight well-stage sinks carry most of the filtered well level's noise, 18.6 nV per root Hz at 1 MHz at ss_cold against 15.
     - blocks a rule (well-level noise)
     - The sinks and their driver XMDW are twice as long (L 8), and the release timer is longer to let the slower well stage settle.
     - bias_loop prints vwell_noise_nv at tt in the sign-off run (ss_cold and ff_hot in scratch runs), read against 15 nV; bias_startup prints release_error_mv at every corner, read against 2 mV; pnoise prints the share of VWELL.
   * - C10
     - The bias loaded core I's header alone, so ss_cold carried +1.3 deg of phase-error mean.
     - blocks a row
     - The well stage draws from both switched rails, three units to five.
     - phase_error at three corners; make phase-error-settled.

Third round
-----------

Revision 3 of the plan followed the landing that closed the sense and the well level on the schematic. Its findings R15 to R24 came from runs of the landed schematic (single benches at the three corners, points off the grid, a second mismatch draw, forced well levels, one device shifted at a time, an FM check of the phase-noise estimate) and from a reading of every netlist and bench. One independent reading of revision 3 as first written then worked cases through it by hand and added R25 to R29, and R30 came from the runs that checked R25. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R15
     - t90 took any lag between 0 and 180 deg as the right sense, so at ss_cold it read 81.6 ns while Q reached 84 to 96 deg only at 122.6 ns, after passing -174 deg.
     - blocks a row
     - t90 ends only when both tanks stay above 90 % of their final amplitude and Q lags I by 84 to 96 deg on every later cycle of I, each cycle's lag taken from the two fundamentals over that cycle.
     - startup_time and restart_time; tests/test_waveform.py (a cycle slip, a pair locked at 141 deg).
   * - R16
     - Core Q is released from another DC state than core I's, runs 20 to 38 MHz above it for about 30 ns, and the pair passes through antiphase in 9 of 12 runs.
     - blocks a row
     - Both headers close at EN and a switch holds core Q's tank at its DC balance until the release, so core Q starts within a few mV of core I's wells and rails; the well short was removed, and the seed before the release now lags core I by 93 to 104 deg. startup at ss_cold over 10 samples gave least lags of 50.5 to 60.4 deg (scratch run at c34bd75).
     - startup_least_lag over 10 samples at ss_cold and restart_least_lag (least lag after the release above 0 deg).
   * - R17
     - At ss_cold the core does not grow at 0.02 V of forward bias, the start level spreads 0.115 V sigma over mismatch because it is a small difference of two currents, and the well stage arrives 40 to 72 ns after EN.
     - blocks a row
     - The clamp is VBE less a resistor-ratio multiple of dVBE, formed in one OTA-held node, and the start-up node is released by the reference's own current. The spread rows are met; the wells reach their level 30 ns after EN at ss_cold, with the loop output overshooting to 0.92 V of forward bias (listed as bias_start_level).
     - The bias mismatch rows at ss_cold and 85 C; bias_startup (t_start_ns); startup_growth and startup_time over 10 samples.
   * - R18
     - An off band-bank bottom reaches 2.49 V at the start and 2.03 V in steady state at ff_hot with its switch gate at 0 V, and the oxide row covered only the core and varactors.
     - risks reliability
     - The stress bench measures every MOS device of every block from EN over the whole run. The bank is held at 1.98 V at ff_hot by two switches in series and gates at 0.95 of their drive; the buffers run their inner stages from quiet rails; ctrl's floating nodes are held; the wells are tied to their rails while the headers close. What stays over 1.98 V is listed with its cause under oxide_voltage.
     - oxide_voltage and oxide_voltage_3v3 (stress bench) at every corner.
   * - R19
     - The phase-noise, trim and model decks start with EN high from the operating point, where the release timer has already run, so the filter is in and the wells are frozen about 11 mV from the loop's level at tt.
     - risks rows
     - Those decks hold the release timer at zero at the operating point (an initial condition, not a source), so the filter is bypassed at the start and released as after an EN edge; the phase-noise bench fails if the wells sit more than 5 mV from the loop output in its pilot run.
     - pnoise, trim and model.
   * - R20
     - bias_startup switched the headers by ideal sources with an ideal kick, and bias_loop fed the switched rail from an ideal source, so the loop through core current and header drop was in no stability run.
     - risks rows
     - bias_startup runs the real ctrl, headers and core from EN and from a supply ramp; bias_header steps the loop through the real header with the core running (72 deg from the overshoot at tt; at ss_cold the loop rests on its clamp); bias_loop takes at_clamp from the loop gain.
     - bias_startup, bias_header (loop_stability_header at tt) and bias_loop.
   * - R21
     - A function sample whose wells still move gave no figure, so the phase error was read on 25 of 30 samples, and the window opened later at 1.62 V than elsewhere.
     - blocks a row
     - A window for each supply, opening once the wells have settled (210, 160 and 70 ns after EN at 1.62, 1.8 and 1.98 V); the lag is printed in every sample, and the well drift is a figure held by well_settled and well_settled_samples.
     - phase_error over 30 samples; the well-drift row.
   * - R22
     - The phase-noise estimate cut the wells' read-out before their common-mode tail had decayed and left out the varactor gate resistors and VTUNE's source, about 4 dB in all.
     - risks a row
     - Every path counted and every tail let to decay, at the code that holds the band. This belongs to the estimator's completion and is not built yet.
     - pnoise; listed in signoff/pending until then.
   * - R23
     - Each coupling-section resistor was 54 % head resistance, and the n-well's own resistance was in no netlist.
     - risks a row
     - Body-dominated coupling resistors, and the n-well resistance in the schematic as an estimate. With and without it the net lag stays 31 to 54 deg at ff, -40 C, 1.98 V and 118 to 151 deg at ss, 85 C, 1.62 V (coupling, scratch runs).
     - coupling rows at every corner and both crossings, run with and without the estimate.
   * - R24
     - The wire and load estimates outside the core sat inside qvco_core and would vanish with it once drawn.
     - risks rows
     - The route, buffer-input and detector-tap estimates were moved to barley_quad.spice, equal for both tanks.
     - function on the extracted core, once drawn.
   * - R25
     - Core Q comes up near the net coupling phase, not at 90 deg, and the lock slot of 40 ns may be too short for the lock time constant.
     - blocks a row
     - The coupling bench prints m, the lock time constant and the lock range: m 0.046, 0.077 and 0.108 and tau 7.5, 6.4 and 5.2 ns at ss_cold, tt and ff_hot, with a net lag of 101 to 115 deg at ss_cold. About 17 ns of lock follows about 5 ns of growth at ss_cold, inside the 40 ns slot.
     - The coupling bench prints m, the lock time constant and the lock range; startup_time.
   * - R26
     - Growing at 0.2 per ns from the thermal level, core I needs about 45 ns to half amplitude, and forced wells overstate the running core's growth.
     - blocks a row
     - startup prints the growth from 1 % to 30 % of the final amplitude on the running core; 0.92 to 1.15 per ns over 10 samples at ss_cold (scratch run at c34bd75).
     - startup_growth over 10 samples at ss_cold (growth from 1 % to 30 % of the final amplitude).
   * - R27
     - An off bank switch sees twice the bottom excursion from drain to source, so no bottom bias keeps a single nfet_01v8 within 1.98 V.
     - blocks a row (the project's own)
     - Two nfet_01v8 in series a unit, each twice as wide, the off bottoms' level taken from 0.9 of the tank's common mode, and the gates at 0.95 of their drive. The bank step fell 8.2 % and its Q at code 15 from 31.5 to 27.5.
     - oxide_voltage over every block at ff_hot, start included; trim margins with the new bank step.
   * - R28
     - The clamp's spread in volts is about the same at 85 C as at -40 C, so its +3 sigma end would sit near 0.15 V of DC forward bias at 85 C against 0.08 V, and the junction row runs no samples.
     - blocks a rule, risks a row
     - The clamp built from a junction voltage and a resistor ratio: sigma 0.028 to 0.036 V at ss_cold and about 0.008 V at 85 C over 20 and 40 samples, in bias_level runs of the successive bias rounds.
     - The bias mismatch rows over 20 samples at ss_cold and at 85 C.
   * - R29
     - At ss, 85 C, 1.62 V the net lag is 145 deg, and a well resistance like the one that added 14 to 22 deg at ff, -40 C would take it near 160 deg.
     - risks a row
     - The lag centred near 90 deg at ss_cold, and the bound met with and without the well-resistance estimate; the drawn wells get full tap rings.
     - coupling_phase, coupling_phase_fast_cold and coupling_phase_slow_hot, with and without the estimate.
   * - R30
     - One coupling-section resistor one sigma high moves the lag 0.55 deg at tt, and eight of them give about the measured 1.6 deg sigma of phase error.
     - blocks a row
     - The coupling network sized for matching as well as lag and strength; the phase-error split by device group comes with the phase-error work.
     - phase_error over 30 samples.
