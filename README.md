# Barley-Quad

Barley-Quad is a 2.4 GHz quadrature LC oscillator hard macro in SKY130, the I/Q local oscillator of a Bluetooth Low Energy radio. Two tail-less complementary LC cores (an nfet_01v8_lvt cross-coupled pair under a pfet_01v8 pair) lock in quadrature through the n-wells of their PMOS devices. Each well is driven from the other core's tank through a cap_mim_m3_1 and two res_high_po RC sections, and fed its DC level (VWELL) through 5 kOhm from a constant-gm bias. The bias holds a replica of one core half, hung from core I's switched rail, at its share of the reference current, and clamps the forward well bias with a limit formed from a junction voltage less a resistor-ratio multiple of dVBE, which matches to a few mV. A copy of the loop's current drives a separate well stage, whose gate is low-pass filtered through 7.6 MOhm of res_high_po into 3 pF, so the wells' own DC current never flows through the filter. The well stage draws its current from both switched rails, three units from core I's and five from core Q's, because a bias load on one header alone shifts the I/Q lag. A 4-bit binary MIM band bank (each unit switched by two nfet_01v8 in series), pfet_01v8 inversion-mode varactors and four AC-coupled self-biased buffers into 100 fF, whose inner stages run from quiet rails, complete the macro. The two tank inductors (6.2 nH differential, Q of 10 at 2.4 GHz) are bench models outside the drawn core. Every figure here assumes two identical inductors, and the difference between the pair that you supply must fall within the 1e-4 of tank mismatch that the phase-error budget allows (design review, R2).

The two RC sections lag each well 77 to 126 degrees behind its driving tank node, which leaves a net coupling lag of 29 to 145 degrees after the PMOS's own triode lead, so I leading Q is the stable mode at every point of the wrong_sense bench. A 4 pF MIM holds VTUNE inside the macro, because the varactors of both cores draw their second-harmonic current from it and an undecoupled VTUNE couples the cores a second time. Both headers close at EN, and a switch across core Q's tank holds it at its DC balance until a peak detector on core I's tank finds core I above half its amplitude. Core Q then starts from core I's rail, well and common-mode levels and grows under core I's injection, so at ss_cold the pair does not slip through antiphase. At ss, 85 C, 1.62 V near the top of the band (code 6, VTUNE 0.3 V) the held tank of core Q already carries part of its final swing at a drifting phase before the release, and the pair still passes through antiphase during the start before it settles with I leading. An identical switch, always off, loads core I's tank equally. EN low clears the whole start sequence.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| EN | input | enable, active high; low turns both core headers, the bias and the buffers off. The supply current with EN low is not zero: VWELL is held at VDD and feeds the collapsed switched rails through the well feeds and the forward-biased junctions of the well-hold switches, and each set band-code bit draws the current of its switch-gate divider, which EN does not gate |
| B3..B0 | input | band code, 0 (highest band) to 15 |
| VTUNE | input | 0.3 to 1.5 V; the frequency falls as VTUNE rises (negative Kvco) |
| IP_O, IN_O, QP_O, QN_O | output | the four phases, each into a 100 fF mixer-switch load; Q lags I by a quarter period |

## Using it

The trim runs at 27 C and 1.8 V on the tester. Measure the frequency at codes 3 and 12, each at VTUNE 0.3 V and 1.5 V, and pass the four figures to the trim script, which prints the code to program:

    python3 -m model.trim --code-a 3 --code-b 12 --a-hz F3_LOW F3_HIGH --b-hz F12_LOW F12_HIGH

The script fits 1/f^2 linear in code and picks the code whose tuning range holds 2.400 to 2.4835 GHz with the most margin at both temperature ends.

## Building and testing

You need ngspice, Python 3 with numpy and pytest, make, the SKY130 PDK under PDK_ROOT, and the `signoff` sign-off tool. The test command is

    make test

It runs the unit tests, compares the project's copy of the locked limits with the lock, and runs `signoff run signoff/barley_quad.toml`, which simulates every bench at the typical, slow-cold and fast-hot corners (and the mismatch samples) and holds each figure to the specification. The last line of that run is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which `make test` prints. `.ci/run` installs what CI needs and calls `make test`.

The phase error at ss_cold over 90 mismatch samples, read where the wells have settled (the function bench's window opens 210 ns after EN at 1.62 V), takes about 300 CPU-minutes, too long for CI. `make phase-error-settled JOBS=8` runs it and writes its rows to doc/records/phase_error_settled.md.

While you work, run one bench at one corner, for example

    signoff sim signoff/barley_quad.toml function --corner tt --samples 0

| Bench | Kind | Prints |
|---|---|---|
| function | deck, post benches.waveform | iq_deg, phase_err_deg, imbalance_db, ripple_pct, p_mw, p_cores_mw, p_other_mw, i_core_i_ma, i_core_q_ma, fwd_v, vwell_drift_mv, vsw_fwd_v, f_ghz, swing_v |
| stress | deck, post benches.waveform stress | vmax_ox_v and one vmax_ox_<cell>_v a block, every MOS device from EN over the whole run |
| bias_level | deck | clamp_v, fwd_v over mismatch samples (operating point) |
| startup | deck, post benches.waveform | t90_ns, q_release_ns, least_lag_deg, growth_per_ns |
| restart | deck, post benches.waveform | t90_ns after a 100 ns EN low, q_release_ns, least_lag_deg |
| wrong_sense | command, benches.coupling_bench sense | iq_deg after a Q-leading kick, on qvco_core and its inductors |
| coupling | command, benches.coupling_bench phase | net_phase_deg (replayed back-gate injection), well_swing_v, coupling_ratio, tau_lock_ns, lock_range_pct |
| bias_loop | deck | pm_deg in both filter states, ugf_mhz, fwd_v, i_replica_ua, p_bias_mw, at_clamp, at_vdd, vwell_noise_nv, vloop_noise_nv |
| bias_startup | deck | t_settle_ns, t_start_ns, release_error_mv, fwd_v |
| bias_header | deck | step_mv, overshoot_pct, step_pm_deg, tail_ripple_mv, at_clamp and p_bias_mw for a 5 mV step through the real header, the running core in the loop |
| buffer | deck | the buffer on its own |
| pnoise | command, benches.pnoise_bench | l1m_dbc and each source's share |
| trim | command, benches.trim_bench | margin_mhz, code, kvco_sign_changes |
| model | command, benches.model_bench | f_err_pct |

## Status

Every figure below is from the schematic, with estimated wire and n-well loads, from the whole sign-off run of 2026-12-25 (`.ci/run` in a clean clone at commit 0759d6d, which runs `signoff run signoff/barley_quad.toml`), unless the row names another run. That run ended SIGNOFF OPEN: every row that missed, and the phase-noise rows, which gave no value, are on the pending list with their causes. The commits since change only documents and the pending list's words, and take the row well_forward_hot off that list, because this run met it.

| Row | Limit | Result | Bench |
|---|---|---|---|
| Q lags I, every corner | 84 to 96 deg | 89.86 to 90.14 deg | function |
| Q lags I at ff, -40 C, 1.98 V | 84 to 96 deg | 90.19 deg | function |
| Steady amplitude ripple | at most 2 % | 0.09 to 0.17 % | function |
| Amplitude imbalance | at most 1 dB | under 0.001 dB | function |
| Power, outputs loaded | at most 20 mW | 17.70 mW at tt | function |
| Source-well forward at 85 C | at most 0.3 V | 0.147 V at tt, 0.198 V at ff_hot, 0.511 V at ss (not met) | function at 85 C |
| Phase error, mean + 3 sigma | within 6 deg | 4.45 deg at tt, 2.46 deg at ff_hot and 6.39 deg at ss_cold (not met), 30 samples each; 5.56 deg over 90 samples at ss_cold (make phase-error-settled at 4d27bd4, doc/records/phase_error_settled.md) | function |
| Well level settled in the window, every sample | at most 5 mV | up to 3.98 mV (tt), 1.46 mV at ss_cold | function |
| Start-up at ss_cold | at most 100 ns | 62.1 to 72.7 ns over 10 samples | startup |
| Least lag after core Q's release | above 0 deg | 44.3 to 56.0 deg over 10 samples | startup |
| Core I growth at ss_cold | at least 0.35 per ns | 0.98 to 1.29 per ns | startup |
| Re-enable after a 100 ns EN low | at most 100 ns | 70.7 ns, least lag 48.8 deg | restart |
| Q-leading start returns | 84 to 96 deg | 89.64 to 90.00 deg | wrong_sense |
| Net coupling phase | 20 to 160 deg | 63.6 to 123.6 deg over the corners, 35.2 to 53.0 deg at ff, -40 C, 1.98 V, 122.9 to 150.5 deg at ss, 85 C, 1.62 V | coupling |
| Well swing at ff_hot | at most 0.22 V | 0.2014 V | coupling |
| Phase noise at 1 MHz (estimate) | at most -106 dBc/Hz | no value: each of the seven runs was stopped at the sign-off's 30-minute time-out (not met); at 6bf4183 -114.05 to -119.19 dBc/Hz, -100.99 at ss, 85 C and no value at ss_cold | pnoise |
| Well loop phase margin | at least 45 deg | 87.0 deg at tt | bias_loop |
| Loop margin through the real header | at least 45 deg | 72.9 deg at tt | bias_header |
| Clamp spread | at most 0.04 V at -40 C, 0.017 V at 85 C | 0.024 V and 0.005 V sigma over 20 samples | bias_level |
| Well forward bias at 85 C, mean + 3 sigma | at most 0.08 V | 0.013 V at tt | bias_level |
| Device voltage, 1.8 V devices | at most 1.98 V | 2.09 to 2.30 V, the bias's start devices (not met); bank 1.98 V at ff_hot | stress |
| Device voltage, 3.3 V devices | at most 3.63 V | 1.65 to 2.00 V | stress |
| Trim margin | at least 0 MHz | 55.6 to 99.6 MHz | trim |
| Model frequency error | at most 1 % | 0.85 to 1.53 % (not met) | model |
| Bias settling | at most 1000 ns | up to 162.2 ns | bias_startup |
| Buffer on after EN | at most 10 ns | 1.2 to 3.3 ns | buffer |

The trimmed code's Kvco still changes sign once at every corner and supply point. The bias's loop output passes 0.92 V of forward bias 20 to 30 ns after EN at ss_cold and settles 162 ns after EN; that overshoot drives the fast start, but at ss, 85 C the same loop rises to about 0.46 V of forward bias 70 to 90 ns after EN, which fails the junction row. signoff/pending lists these with the recorded attempts.

### Run time

The whole sign-off run at 0759d6d took 98.3 minutes on 8 cores and used 589.5 CPU-minutes (user and system time of the whole command), against about 150 in the plan, and its seven phase-noise runs were each stopped at the sign-off's 30-minute time-out, so a run in which they finish takes longer still. A two-core machine would need about 300 minutes, over CI's 120 (listed as cpu_budget). Each bench's share below is the time from the first to the last file of each run folder in that run, summed over its runs, on a machine running eight runs at once.

| Bench | Runs | Minutes, all runs |
|---|---|---|
| function | 97 | 310.0 |
| pnoise | 7 | 210.0 (each stopped at 30 minutes) |
| trim | 9 | 103.5 |
| startup | 10 | 38.7 |
| bias_startup | 3 | 30.3 |
| model | 3 | 19.1 |
| stress | 3 | 16.2 |
| bias_header | 1 | 7.0 |
| wrong_sense | 12 | 6.6 |
| restart | 1 | 5.8 |
| coupling | 5 | 5.4 |
| bias_level | 40 | 1.6 |
| bias_loop | 1 | 0.3 |
| buffer | 3 | 0.3 |

## Layout of the project

spice/ holds one block a file and the top level (barley_quad.spice), model/ what a user of the macro runs (the Python model, the trim script and the phase-noise estimator), benches/ the decks and the scripts that drive the command benches and measure their waveforms, tests/ their unit tests, signoff/ the configuration, the locked limits and the pending list, and doc/ the design review, the design notes and, in doc/records/, the rows of the runs too long for CI.
