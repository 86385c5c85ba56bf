# Barley-Quad

Barley-Quad is a 2.4 GHz quadrature LC oscillator hard macro in SKY130, the I/Q local oscillator of a Bluetooth Low Energy radio. Two tail-less complementary LC cores (an nfet_01v8_lvt cross-coupled pair under a pfet_01v8 pair) lock in quadrature through the n-wells of their PMOS devices. Each well is driven from the other core's tank through a cap_mim_m3_1 and two res_high_po RC sections, and fed its DC level (VWELL) through 5 kOhm from a constant-gm bias. The bias holds a replica of one core half, hung from core I's switched rail, at its share of the reference current, and clamps the forward well bias with a temperature-shaped limit. A copy of the loop's current drives a separate well stage, whose gate is low-pass filtered through 7.6 MOhm of res_high_po into 3 pF, so the wells' own DC current never flows through the filter. A 4-bit binary MIM band bank, pfet_01v8 inversion-mode varactors and four AC-coupled self-biased buffers into 100 fF complete the macro. The two tank inductors (6.2 nH differential, Q of 10 at 2.4 GHz) are bench models outside the drawn core.

The two RC sections lag each well 77 to 126 degrees behind its driving tank node, which leaves a net coupling lag of 29 to 145 degrees after the PMOS's own triode lead, so I leading Q is the stable mode at every point of the wrong_sense bench. A 4 pF MIM holds VTUNE inside the macro, because the varactors of both cores draw their second-harmonic current from it and an undecoupled VTUNE couples the cores a second time. Both headers close at EN, and a switch across core Q's tank holds it at its DC balance until a peak detector on core I's tank finds core I above half its amplitude. Core Q then starts from core I's rail, well and common-mode levels and grows under core I's injection, so the pair does not slip through antiphase. An identical switch, always off, loads core I's tank equally. EN low clears the whole start sequence.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| EN | input | enable, active high; low turns both core headers, the bias and the buffers off |
| B3..B0 | input | band code, 0 (highest band) to 15 |
| VTUNE | input | 0.3 to 1.5 V; the frequency falls as VTUNE rises (negative Kvco) |
| IP_O, IN_O, QP_O, QN_O | output | the four phases, each into a 100 fF mixer-switch load; Q lags I by a quarter period |

## Using it

The trim runs at 27 C on the tester. Measure the frequency at codes 3 and 12, each at VTUNE 0.3 V and 1.5 V, and pass the four figures to the trim script, which prints the code to program:

    python3 -m model.trim --code-a 3 --code-b 12 --a-hz F3_LOW F3_HIGH --b-hz F12_LOW F12_HIGH

The script fits 1/f^2 linear in code and picks the code whose tuning range holds 2.400 to 2.4835 GHz with the most margin at both temperature ends.

## Building and testing

You need ngspice, Python 3 with numpy and pytest, make, the SKY130 PDK under PDK_ROOT, and the `signoff` sign-off tool. The test command is

    make test

It runs the unit tests, compares the project's copy of the locked limits with the lock, and runs `signoff run signoff/barley_quad.toml`, which simulates every bench at the typical, slow-cold and fast-hot corners (and the mismatch samples) and holds each figure to the specification. The last line of that run is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which `make test` prints. `.ci/run` installs what CI needs and calls `make test`.

While you work, run one bench at one corner, for example

    signoff sim signoff/barley_quad.toml function --corner tt --samples 0

| Bench | Kind | Prints |
|---|---|---|
| function | deck, post benches.waveform | iq_deg, phase_err_deg, imbalance_db, ripple_pct, p_mw, p_cores_mw, p_other_mw, i_core_i_ma, i_core_q_ma, fwd_v, vwell_drift_mv, vsw_fwd_v, vmax_ox_v, f_ghz, swing_v |
| startup | deck, post benches.waveform | t90_ns, q_release_ns |
| restart | deck, post benches.waveform | t90_ns after a 100 ns EN low, q_release_ns |
| wrong_sense | command, benches.coupling_bench sense | iq_deg after a Q-leading kick, on qvco_core and its inductors |
| coupling | command, benches.coupling_bench phase | net_phase_deg (replayed back-gate injection), well_swing_v |
| bias_loop | deck | pm_deg in both filter states, ugf_mhz, fwd_v, i_replica_ua, p_bias_mw, at_clamp, at_vdd, vwell_noise_nv, vloop_noise_nv |
| bias_startup | deck | t_settle_ns, t_start_ns, release_error_mv, fwd_v |
| bias_header | deck | step_mv, overshoot_pct, step_pm_deg, tail_ripple_mv, at_clamp and p_bias_mw for a 5 mV step through the real header, the running core in the loop |
| buffer | deck | the buffer on its own |
| pnoise | command, benches.pnoise_bench | l1m_dbc and each source's share |
| trim | command, benches.trim_bench | margin_mhz, code, kvco_sign_changes |
| model | command, benches.model_bench | f_err_pct |

## Status

The main function holds at every corner and at both crossings, and a Q-leading start returns to I leading at every point of the wrong_sense bench. Four of the ten mismatch samples at ss_cold do not start within the start-up limit. Every figure below is from the schematic, with estimated wire and n-well loads, from the whole sign-off run of 2026-12-24 (`.ci/run` in a clean clone at commit ef606c4, which runs `signoff run signoff/barley_quad.toml`) unless another run is named. signoff/pending lists each row that is not met, with its reason.

| Row | Limit | Result | Bench |
|---|---|---|---|
| Q lags I, every corner | 84 to 96 deg | 90.11 to 90.96 deg | function |
| Q lags I at ff, -40 C, 1.98 V | 84 to 96 deg | 90.09 deg | function |
| Steady amplitude ripple | at most 2 % | 0.09 to 0.13 % | function |
| Amplitude imbalance | at most 1 dB | under 0.0006 dB | function |
| Power, outputs loaded | at most 20 mW | 18.11 mW at tt | function |
| Source-well forward at 85 C | at most 0.3 V | 0.141 to 0.180 V | function at 85 C |
| Phase error, mean + 3 sigma | within 6 deg | 5.14 deg over 25 of 30 samples (mean 0.34, sigma 1.60 deg); 5 samples not measured, the well level still moves in the window | function, 30 samples at tt |
| Start-up at ss_cold | at most 100 ns | 78.4 to 91.5 ns in 6 of 10 samples; 2 samples do not settle and 2 never release core Q within 160 ns (not met) | startup |
| Re-enable after a 100 ns EN low | at most 100 ns | 71.6 ns at ss_cold | restart |
| Q-leading start returns | 84 to 96 deg | 89.99 to 90.07 deg at all 12 points | wrong_sense |
| Net coupling phase | 20 to 160 deg | 48.2 to 113.0 deg over the corners, 29.5 to 46.0 deg at ff, -40 C, 1.98 V, 109.2 to 144.2 deg at ss, 85 C, 1.62 V | coupling |
| Well swing at ff_hot | at most 0.22 V | 0.2191 V | coupling |
| Phase noise at 1 MHz (estimate) | at most -106 dBc/Hz | -115.13 dBc/Hz at ss_cold (VWELL 63 %) to -120.08 dBc/Hz at ss, 85 C; -118.54 dBc/Hz at tt (stretch limit -112) | pnoise |
| Well loop phase margin | at least 45 deg | 81.4 deg at tt, unity gain at 41 MHz | bias_loop |
| Filtered well-level noise at 1 MHz | at most 15 nV per root Hz | 10.6 nV at tt | bias_loop |
| Bias power | 0.8 mW at tt | 0.321 mW at tt on a fixed rail (bias_loop), 0.416 mW with the core running (bias_header); runs of commit 68562d0 in /work/runs/bias | bias_loop, bias_header |
| Trim margin | at least 0 MHz | 42.5 to 93.1 MHz over the corners and supplies | trim |
| Model frequency error | at most 1 % | 1.13 to 2.75 % (not met) | model |
| Bias settling | at most 1000 ns | 118.7 ns at tt and 162.2 ns at ss_cold (bias_startup in /work/runs/bias/r3, no sign-off run yet) | bias_startup |

The trimmed code's Kvco still changes sign once at 8 of the 9 corner and supply points. The loop output settles 92.9 and 162.2 ns after EN at tt and ss_cold, against 60 ns, because at ss_cold it passes 0.92 V of forward bias 20 to 30 ns after EN while the clamp's OTA settles, and after the supply ramp at tt the filter's release moves the wells by 42.1 mV (bias_startup in /work/runs/bias/r3, doc/design_notes.rst). The core's wells lift VWELL 0.3 V above VDD just after EN, so the well stage reads 2.26 V at ff_hot in the stress bench. VWELL is still the largest source of the phase-noise estimate in the cold. Both are listed in signoff/pending. At 1.62 V the cores start 70 to 90 ns after EN, so the function bench opens its steady window at 160 ns there and at 110 ns otherwise.

### Run time

The whole sign-off run of 2026-12-24 (`.ci/run` in a clean clone at commit ef606c4) took 24.5 minutes on 8 cores and used 176 CPU-minutes (user and system time of the whole command), against about 150 in the plan. A second run of the same circuit (commit 4cfe0b5, which changes only documents) took 28.7 minutes and 206 CPU-minutes, with the same figures. Earlier runs of the same bench set used 173 and 184 CPU-minutes, and the first used 445. Each bench's share below is the time from the start to the last file of each run folder in that run, summed over its runs. Every ngspice run is single-threaded and at most eight ran at once, so this is close to CPU time.

| Bench | Runs | Minutes, all runs | Seconds a run |
|---|---|---|---|
| pnoise | 7 | 69.5 | 596 |
| function | 37 | 45.5 | 74 |
| trim | 9 | 31.9 | 213 |
| startup | 10 | 10.3 | 62 |
| model | 3 | 6.8 | 135 |
| bias_startup | 3 | 4.9 | 98 |
| wrong_sense | 12 | 2.7 | 14 |
| restart | 1 | 1.9 | 115 |
| coupling | 5 | 1.2 | 14 |
| buffer | 3 | 0.2 | 3 |
| bias_loop | 1 | 0.1 | 6 |

The planted fault's rerun of function_tt took a further 71 s. The phase-noise bench is the largest share. Its pair run holds 64 impulses 5 ns apart, and its count and spacing are held by its own convergence (pnoise_convergence in signoff/pending). The step limits of the other benches were cut in two earlier rounds (doc/design_notes.rst, "Sign-off run time"). At 176 to 206 CPU-minutes a two-core machine would need at least 88 to 103 minutes, within the 120 minutes of CI but with little room. signoff/pending lists the budget.

## Layout of the project

spice/ holds one block a file and the top level (barley_quad.spice), model/ what a user of the macro runs (the Python model, the trim script and the phase-noise estimator), benches/ the decks and the scripts that drive the command benches and measure their waveforms, tests/ their unit tests, signoff/ the configuration, the locked limits and the pending list, and doc/ the design review and the design notes.
