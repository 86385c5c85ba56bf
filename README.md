# Barley-Quad

Barley-Quad is a 2.4 GHz quadrature LC oscillator hard macro in SKY130, the I/Q local oscillator of a Bluetooth Low Energy radio. Two tail-less complementary LC cores (an nfet_01v8_lvt cross-coupled pair under a pfet_01v8 pair) lock in quadrature through the n-wells of their PMOS devices. Each well is driven from the other core's tank through a cap_mim_m3_1 and two res_high_po RC sections, and fed its DC level (VWELL) through 20 kOhm from a constant-gm bias. The bias holds a replica of one core half, hung from core I's switched rail, at its share of the reference current, clamps the forward well bias with a temperature-shaped limit, and low-pass filters its output through 3.8 MOhm of res_high_po. A 4-bit binary MIM band bank, pfet_01v8 inversion-mode varactors and four AC-coupled self-biased buffers into 100 fF complete the macro. The two tank inductors (6.2 nH differential, Q of 10 at 2.4 GHz) are bench models outside the drawn core.

The two RC sections lag each well 77 to 126 degrees behind its driving tank node, which leaves a net coupling lag of 33 to 145 degrees after the PMOS's own triode lead, so I leading Q is the stable mode at every point of the wrong_sense bench but one (ff_hot, code 0, VTUNE 0.3 V, listed in signoff/pending). Core Q's header is released by a peak detector on core I's tank once core I has reached more than half its amplitude, and EN low clears the whole start sequence.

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

The corners are not closed. Every figure below is from the schematic, with estimated wire and n-well loads, from the whole sign-off run of 2026-12-23 (`signoff run signoff/barley_quad.toml` in the work tree, 8 cores) unless another run is named. signoff/pending lists each row that is not met, with its reason.

| Row | Limit | Result | Bench |
|---|---|---|---|
| Q lags I, every corner | 84 to 96 deg | ff_hot 90.05 deg; tt not measured (the well level moves 15.6 mV in the window); ss_cold does not start | function |
| Power, outputs loaded | at most 20 mW | 17.97 mW at tt (cores 11.10 mW), row not measured for the same reason | function |
| Source-well forward at 85 C | at most 0.3 V | 0.111 V at tt, 0.116 V at ff_hot | function at 85 C |
| Start-up at ss_cold | at most 100 ns | no start within 160 ns: the wells reach their start level at 158 ns | startup |
| Re-enable after a 100 ns EN low | at most 100 ns | 45.8 ns at tt (`signoff sim ... restart --corner tt`); no start at ss_cold | restart |
| Q-leading start returns | 84 to 96 deg | 90.0 deg at 11 of 12 points; -90.16 deg at ff_hot, code 0, VTUNE 0.3 V | wrong_sense |
| Net coupling phase | 20 to 160 deg | 57.7 to 115.7 deg over the corners, 33.4 deg at ff, -40 C, 1.98 V, 108.5 to 145.3 deg at ss, 85 C, 1.62 V | coupling |
| Well swing at ff_hot | at most 0.22 V | 0.215 V | coupling |
| Trim margin | at least 0 MHz | 48.1 to 97.8 MHz over the corners and supplies | trim |
| Model frequency error | at most 1 % | 1.68 to 3.50 % (not met) | model |
| Phase noise at 1 MHz (estimate) | at most -106 dBc/Hz | -105.95 dBc/Hz at ss, 85 C, VWELL 13 % of it; the other runs give no value | pnoise |
| Well loop phase margin | at least 45 deg | 80.3 deg at tt (the worse of the two filter states) | bias_loop |
| Filtered well-level noise at 1 MHz | at most 15 nV per root Hz | 13.8 nV at tt | bias_loop |
| Bias settling | at most 1000 ns | 73 to 186 ns | bias_startup |

The bias now refers its replica and clamp to core I's switched rail and filters its output, so VWELL is no longer the main noise source, but it is too slow: the wells reach their start level 158 ns after EN at ss_cold, the loop settles in 73 to 186 ns, and the wells' DC current shifts the level through the filter resistor at its release. Until that is mended the function bench's check that VWELL moves at most 5 mV in its steady window fails at tt, and ss_cold does not start.

### Run time

The whole sign-off run of 2026-12-23 took 65 minutes on 8 cores and used 445 CPU-minutes, measured by the shell's time of `signoff run`. The first landing's took 44.8 minutes and 315 CPU-minutes, and the plan allows about 150. The run ended SIGNOFF FAIL because the planted fault's row, function_tt, no longer passes on the clean design; signoff/pending was completed from that run's report afterwards, with the fault and every other failing item, and the run has not been repeated with the completed list. The longest benches are function (37 runs), pnoise (7 runs) and trim (9 runs). The start noise now steps every 50 ps instead of 10 ps, the function bench runs at a 5 ps step limit with KLU, the start-up and re-enable benches at 10 ps, and the phase-noise bench injects impulses on one side of each symmetric pair. These cut a 160 ns function run from about 330 to 154 CPU-seconds, but the new benches (restart, coupling, wrong_sense on its own circuit) cost part of that back, and CPU time per run grows with the load: a 140 ns function run took 2.5 to 5.5 minutes with eight runs sharing the machine, against 2 to 2.5 minutes alone. The budget is not met yet.

## Layout of the project

spice/ holds one block a file and the top level (barley_quad.spice), benches/ the decks, model/ the Python model, the trim, the phase-noise estimator and the measures that the benches use, tests/ their unit tests, signoff/ the configuration, the locked limits and the pending list, and doc/ the design review and the design notes.
