# Barley-Quad

Barley-Quad is a 2.4 GHz quadrature LC oscillator hard macro in SKY130, the I/Q local oscillator of a Bluetooth Low Energy radio. Two tail-less complementary LC cores (an nfet_01v8_lvt cross-coupled pair under a pfet_01v8 pair) lock in quadrature through the n-wells of their PMOS devices. Each well is driven from the other core's tank through a cap_mim_m3_1 and two res_high_po RC sections, and fed its DC level (VWELL) through 5 kOhm from a constant-gm bias. The bias holds a replica of one core half, hung from core I's switched rail, at its share of the reference current, and clamps the forward well bias with a temperature-shaped limit. A copy of the loop's current drives a separate well stage, whose gate is low-pass filtered through 7.6 MOhm of res_high_po into 3 pF, so the wells' own DC current never flows through the filter. A 4-bit binary MIM band bank, pfet_01v8 inversion-mode varactors and four AC-coupled self-biased buffers into 100 fF complete the macro. The two tank inductors (6.2 nH differential, Q of 10 at 2.4 GHz) are bench models outside the drawn core.

The two RC sections lag each well 77 to 126 degrees behind its driving tank node, which leaves a net coupling lag of 29 to 145 degrees after the PMOS's own triode lead, so I leading Q is the stable mode at every point of the wrong_sense bench but one (ff_hot, code 0, VTUNE 0.3 V, listed in signoff/pending). Core Q's header is released by a peak detector on core I's tank once core I has reached more than half its amplitude, and EN low clears the whole start sequence.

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
| function | deck, post model.waveform | iq_deg, phase_err_deg, imbalance_db, ripple_pct, p_mw, p_cores_mw, p_other_mw, i_core_i_ma, i_core_q_ma, fwd_v, vwell_drift_mv, vsw_fwd_v, vmax_ox_v, f_ghz, swing_v |
| startup | deck, post model.waveform | t90_ns, q_release_ns |
| restart | deck, post model.waveform | t90_ns after a 100 ns EN low, q_release_ns |
| wrong_sense | command, model.coupling_bench sense | iq_deg after a Q-leading kick, on qvco_core and its inductors |
| coupling | command, model.coupling_bench phase | net_phase_deg (replayed back-gate injection), well_swing_v |
| bias_loop | deck | pm_deg in both filter states, ugf_mhz, fwd_v, i_replica_ua, p_bias_mw, at_clamp, at_vdd, vwell_noise_nv, vloop_noise_nv |
| bias_startup | deck | t_settle_ns, t_start_ns, release_error_mv, fwd_v |
| buffer | deck | the buffer on its own |
| pnoise | command, model.pnoise_bench | l1m_dbc and each source's share |
| trim | command, model.trim_bench | margin_mhz, code, kvco_sign_changes |
| model | command, model.model_bench | f_err_pct |

## Status

The main function holds at every corner, but not at the crossing of ff, -40 C and 1.98 V, and three of the ten mismatch samples at ss_cold do not start. Every figure below is from the schematic, with estimated wire and n-well loads, from the whole sign-off run of 2026-12-23 (`.ci/run` in a clean clone, which runs `signoff run signoff/barley_quad.toml`) unless another run is named. signoff/pending lists each row that is not met, with its reason.

| Row | Limit | Result | Bench |
|---|---|---|---|
| Q lags I, every corner | 84 to 96 deg | 90.05 to 90.61 deg | function |
| Q lags I at ff, -40 C, 1.98 V | 84 to 96 deg | -89.91 deg (not met: the whole circuit stays Q-leading) | function |
| Steady amplitude ripple | at most 2 % | 0.09 to 0.15 % | function |
| Amplitude imbalance | at most 1 dB | under 0.0002 dB | function |
| Power, outputs loaded | at most 20 mW | 18.08 mW at tt | function |
| Source-well forward at 85 C | at most 0.3 V | 0.147 to 0.277 V, the highest at ff during the lock transient (0.18 V in steady state, `signoff sim ... function --corner ff_hot`) | function at 85 C |
| Phase error, mean + 3 sigma | within 6 deg | 3.57 deg over 27 of 30 samples (mean 0.26, sigma 1.10 deg); 3 samples not measured, the well level still moves in the window | function, 30 samples at tt |
| Start-up at ss_cold | at most 100 ns | 67.2 to 88.6 ns in 7 of 10 samples; 3 samples do not start within 160 ns (not met) | startup |
| Re-enable after a 100 ns EN low | at most 100 ns | 72.7 ns at ss_cold | restart |
| Q-leading start returns | 84 to 96 deg | 90.0 deg at 11 of 12 points; -91.1 deg at ff_hot, code 0, VTUNE 0.3 V | wrong_sense |
| Net coupling phase | 20 to 160 deg | 48.0 to 112.5 deg over the corners, 28.6 deg at ff, -40 C, 1.98 V, 103.8 to 144.3 deg at ss, 85 C, 1.62 V | coupling |
| Well swing at ff_hot | at most 0.22 V | 0.2175 V | coupling |
| Phase noise at 1 MHz (estimate) | at most -106 dBc/Hz | -112.3 dBc/Hz at ss_cold (VWELL 81 %) to -119.9 dBc/Hz; -118.0 dBc/Hz at tt (stretch limit -112); no value at ss, 85 C, where the cores have not locked by the end of the pilot | pnoise |
| Well loop phase margin | at least 45 deg | 89.5 deg at tt, unity gain at 21 MHz | bias_loop |
| Filtered well-level noise at 1 MHz | at most 15 nV per root Hz | 13.1 nV at tt | bias_loop |
| Bias power | 0.3 mW at tt | 0.286 mW at tt | bias_loop |
| Trim margin | at least 0 MHz | 54.2 to 107.0 MHz over the corners and supplies | trim |
| Model frequency error | at most 1 % | 1.39 to 2.76 % (not met) | model |
| Bias settling | at most 1000 ns | 11.6 to 78.1 ns | bias_startup |

The trimmed code's Kvco still changes sign once at every corner and supply. The well level now settles on a separate, filtered well stage. The loop output itself settles in 53 ns at ss_cold and 12 ns at ff_hot but in 78 ns at tt, against 60 ns, and at ss_cold the wells settle 20 mV short of the loop's level. Both are listed in signoff/pending. At 1.62 V the cores start 70 to 90 ns after EN, so the function bench opens its steady window at 160 ns there and at 110 ns otherwise.

### Run time

The last whole sign-off run (2026-12-23, before this landing's bias change) took 65 minutes on 8 cores and used 445 CPU-minutes, measured by the shell's time of `signoff run`, against about 150 in the plan. This landing cuts the step counts again. Each bench's CPU time for one run at tt, alone on the machine, before and after (user and system time of `signoff sim ... --corner tt`, divided by its runs):

| Bench | Runs in the whole run | CPU-s a run, before | CPU-s a run, after | Change |
|---|---|---|---|---|
| function | 37 | 87 | 68 | 8 ps step limit instead of 5 ps (I/Q lag 0.007 deg, frequency 0.03 % apart) |
| trim | 9 | 220 | 193 | 6 ps step |
| model | 3 | 155 | 125 | KLU, 4 ps step in the core runs |
| coupling | 5 | 23 | 16 | KLU, 4 ps step, fewer stored vectors |
| wrong_sense | 12 | 29 | 14 | KLU, 4 ps step |
| buffer | 3 | 7.4 | 4.8 | KLU, 1 ps step |
| pnoise | 7 | about 570 | about 570 | none; its pair run holds 64 impulses 5 ns apart, and shorter spacing moves the estimate by 5 dB |

The whole sign-off run of this landing (`.ci/run` in a clean clone, 2026-12-23) took 24.2 and 25.7 minutes on 8 cores and 173 and 184 CPU-minutes in two runs of the same circuit (user and system time of the whole command), against about 150 in the plan. The spread comes from the load on the machine. One phase-noise run and three start-up samples stopped early, so a run with every pilot settled will cost a little more. signoff/pending lists the budget.

## Layout of the project

spice/ holds one block a file and the top level (barley_quad.spice), benches/ the decks, model/ the Python model, the trim, the phase-noise estimator and the measures that the benches use, tests/ their unit tests, signoff/ the configuration, the locked limits and the pending list, and doc/ the design review and the design notes.
