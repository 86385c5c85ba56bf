# Barley-Quad

Barley-Quad is a 2.4 GHz quadrature LC oscillator hard macro in SKY130, the I/Q local oscillator of a Bluetooth Low Energy radio. Two tail-less complementary LC cores (an nfet_01v8_lvt cross-coupled pair under a pfet_01v8 pair) lock in quadrature through the n-wells of their PMOS devices. Each well is driven from the other core's tank through a cap_mim_m3_1 and a 1 kOhm res_high_po in series, and fed its DC level (VWELL) through 20 kOhm from a constant-gm bias with a replica loop and a temperature-shaped forward-bias clamp. A 4-bit binary MIM band bank, pfet_01v8 inversion-mode varactors and four AC-coupled self-biased buffers into 100 fF complete the macro. The two tank inductors (6.2 nH differential, Q of 10 at 2.4 GHz) are bench models outside the drawn core.

The series resistor in each coupling path lags the well signal by about 50 degrees. That lag makes the I-leading mode the only stable one, so a start in the wrong sense returns to I leading Q. The control block also starts core I about 4 ns before core Q.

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
| function | deck, post model.waveform | iq_deg, phase_err_deg, imbalance_db, ripple_pct, p_mw, fwd_v, vsw_fwd_v, vmax_ox_v, f_ghz, swing_v |
| startup | deck, post model.waveform | t90_ns |
| wrong_sense | deck, post model.waveform | iq_deg after a Q-leading kick |
| bias_loop | deck | pm_deg, ugf_mhz, fwd_v, i_replica_ua, at_clamp, at_vdd, vwell_noise_nv |
| bias_startup | deck | t_settle_ns and its two parts, fwd_v |
| buffer | deck | the buffer on its own |
| pnoise | command, model.pnoise_bench | l1m_dbc and each source's share |
| trim | command, model.trim_bench | margin_mhz, code, kvco_sign_changes |
| model | command, model.model_bench | f_err_pct |

## Status

The whole circuit works at the typical corner. Every figure below is from the schematic, with estimated wire and n-well loads, from `signoff sim signoff/barley_quad.toml BENCH --corner tt` (`--samples 0` except for the phase-error row). The other corners are open, and signoff/pending lists each row that is not met with its reason.

| Row | Limit | tt | Bench |
|---|---|---|---|
| Q lags I | 84 to 96 deg | 89.96 deg | function |
| Power, outputs loaded | at most 20 mW | 17.3 mW | function |
| Amplitude imbalance | at most 1 dB | 0.00003 dB | function |
| Steady amplitude ripple | at most 2 % | 0.03 % | function |
| Source-well forward at 85 C | at most 0.3 V | 0.21 V | function at 85 C |
| Phase error, mean plus 3 sigma | within 6 deg | 8.1 deg (not met) | function, 30 samples |
| Trim margin | at least 0 MHz | 61 to 86 MHz over 1.62 to 1.98 V (53 to 99 MHz over all three corners) | trim |
| Model frequency error | at most 1 % | 2.2 % (not met) | model |
| Phase noise at 1 MHz (estimate) | at most -106 dBc/Hz | -79.1 dBc/Hz (not met), 99.9 % from VWELL noise | pnoise |
| Well loop phase margin | at least 45 deg | 59 deg at 11.5 MHz | bias_loop |
| Bias settling | at most 1000 ns | 250 ns | bias_startup |

The function bench oscillates at 2.47 GHz at code 8 and VTUNE 0.9 V, with a tank swing of 1.85 V differential peak.

The whole sign-off run (`.ci/run` on a clean clone with an empty HOME, 8 cores) ended SIGNOFF OPEN in 44.8 minutes and used 315 CPU-minutes, about twice the plan's 150. Six of the 17 binding rows passed (function_tt, power, trim_coverage, loop_stability, bias_startup, buffer_enable), every other one is on the pending list, and the planted fault was caught. The runs that took the most were function (36 runs, up to 4.3 minutes each on the loaded machine), trim (9 runs, up to 5.8 minutes) and pnoise (7 runs, up to 12.1 minutes).

## Layout of the project

spice/ holds one block a file and the top level (barley_quad.spice), benches/ the decks, model/ the Python model, the trim, the phase-noise estimator and the measures that the benches use, tests/ their unit tests, signoff/ the configuration, the locked limits and the pending list, and doc/ the design review and the design notes.
