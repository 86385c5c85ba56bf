Design notes
============

Each note is a failure met during design, with its cause and its fix. Figures come from the run named in the note.

Cores locked off quadrature
---------------------------

Two cores coupled through a plain MIM into each well, with the well resistor small enough to give the planned 20 degrees of high-pass lead, locked 32 degrees apart. With a large well resistor and no designed phase they drifted towards about 72 degrees over hundreds of nanoseconds. In both cases the identical cores settled in a pair of states symmetric about 90 degrees, not at 90. The cause is the back-gate injection itself: the PMOS passes its body current only while it conducts, so the injection is mixed with the device's own second harmonic and its effective phase depends on the phase difference. A lead in the coupling path made it worse. The fix is a lag: a 1 kOhm res_high_po in series with the coupling MIM, ahead of the well, lags the well signal about 50 degrees behind its source. With it, identical cores lock at 90.0 degrees within about 30 ns, and a start with Q kicked first returns to I leading. These were scratch runs of two cores on ideal supplies at tt, ss_cold, ff_hot and ss at 85 C; the wrong_sense bench now covers the case on the whole circuit.

Frequency too high
------------------

The first whole-circuit run (function at tt) oscillated at 2.79 GHz with a 5 nH tank, because the varactors and the bank carry less capacitance in large signal than their small-signal sizing assumed. The tuning range was ample (350 MHz over VTUNE at code 8 and a 15 % bank span in a one-core scratch sweep), so the inductor was raised to 6.2 nH rather than padding the tank with fixed capacitance. Code 8 at VTUNE 0.9 V now runs at 2.458 GHz in that sweep and 2.476 GHz in the function bench at tt.

Band-bank switch oxide
----------------------

The first band bank pulled its off bottom plates to VDD. An off bottom plate follows the tank swing almost fully, since only the switch junction loads it, so at ff_hot it would swing to about 2.9 V against a grounded gate. The off bottoms are now held at a mid-rail divider (two 200 kOhm res_high_po, 4.5 uA a bank). The divider draws 4.5 uA a bank with EN low, which no bench prints: the function bench reads the supply only after EN, and bias_startup reads the bias's own supply.

Oxide measure counted the well
------------------------------

The first oxide measure took the gate-to-well voltage of the core PMOS and read 2.42 V at tt. With the gate low the device is inverted and the channel, not the well, faces the gate, so the well term now counts only when the gate is above the well (accumulation). The function bench at tt now reads 1.86 V.

Start-up measure failed on noise
--------------------------------

The first start-up measure failed at ss_cold because the noise-driven tank crosses zero several times within a few samples before the oscillation grows. Such cycles now count as cycles of no amplitude in the start-up measure, and stay an error in the steady-state measures.

Bias loop gain and noise
------------------------

The first bias comparison node had too little resistance, so the loop gain was about 1.6; cascodes on both sides of the node raised it to 26 dB. A single narrow finger in the 20:1 clamp mirror mirrored up to 1.6 times off because of its narrow-width effect, and 2 um fingers fixed it. A Vgs/R clamp reference deadlocked its kicker at ss_cold and was replaced by a CTAT current fed forward from the constant-gm reference. The start-up node floated high during a supply ramp, so the kick never fired; a MIM from EN now lifts it. The VWELL noise at 1 MHz was then 1.6 uV per root Hz at tt (bias_loop), far above the 50 nV budget, most of it the 1.3 uA reference copied through the target mirror. The gate filter of the separate well stage later brought the filtered level to 10.6 nV at tt (see "Well current through the filter" and "Well level noise at ss_cold").

Model missed the free-running core
----------------------------------

The first model drove qvco_core's tank ports with sines and read each block's capacitance at the fundamental. It predicted 5 % too high (model at tt), about 10 % of the tank capacitance missing. Branch currents in a free-running run showed that the varactor, bank, coupling and wire branches agree with the driven runs to 0.1 fF, and that the whole difference (56 fF) sits in the core devices, whose common mode and rails move in free running. A free-running qvco_core block run at code 8 and VTUNE 0.9 V now gives that excess, and the error fell to 2.3 %. The model is now within 0.1 % at that point and low at both ends of the range (code 3 at VTUNE 0.3 V, code 12 at VTUNE 1.5 V). This is open.

No start at ss_cold
-------------------

With the bias in place, the startup bench at ss_cold does not oscillate within 250 ns. One core on ideal supplies at ss_cold starts within 60 ns with 0.2 V of forward well bias and not at all with none. The bias holds VWELL at VDD until its reference is ready and then settles slowly: in bias_startup at ss_cold the forward bias stays near 0 V until about 130 ns and reaches 0.37 V only at 300 ns, against a final 0.42 V at 478 ns. Either the bias must reach 0.2 V of forward bias within a few tens of nanoseconds at ss_cold, or the core must start with none. The faster reference start and the clamp's anti-windup later brought the nominal start at ss_cold to about 80 ns (see "Reference start in the whole circuit" and "Loop wind-up after enable"); the start over mismatch is the subject of "No start in three mismatch samples at ss_cold".

Q leading at ff_hot
-------------------

At ff_hot the function bench locks with Q leading I (-90.0 degrees) although core I is started first, and the wrong_sense bench stays Q-leading at VTUNE 0.3 V (codes 0 and 15) while it recovers at VTUNE 1.5 V. The coupling lag that makes the I-leading mode the only stable one at tt and ss_cold is not enough at the fast corner, where the well capacitance is lower and the frequency higher. The two-section network below fixed the function bench at ff_hot; the last Q-leading point was closed by the tuning-node capacitor (see "Cores coupled through the tuning node").

Phase noise set by the well level
---------------------------------

The first phase-noise estimate at tt is -79.1 dBc/Hz (pnoise at tt), and 99.9 % of it is the noise on VWELL. The loop regulates the replica's current, and the body effect moves that current only about 6 % for 0.1 V of well bias, so the loop turns the reference's relative current noise into about 1.7 V of well level a unit. At 85 C, where the loop rests at VDD and has no gain, the estimate is -114.5 dBc/Hz. The same sensitivity spreads the well level over 0.002 to 0.23 V of forward bias across 30 mismatch samples at tt. This is open.

Buffer duty and enable
----------------------

A transmission gate in series with the buffer's feedback resistor rectified the first stage's swing and moved its bias point, so the duty was 4 to 6 % off. The enable cut now sits in an NMOS footer under every stage, which also keeps the trip points of the stages equal; with a footer in the first stage only, the duty at ss_cold with a 0.3 V input fell to 41 to 44 %. Through the 100 kOhm feedback resistor alone the input needs about 20 ns to reach its trip point after EN, so a preset pulse shorts it to the first output for 1.4 to 3.3 ns. Short pfet_01v8 devices leak about 53 nA per um at ff and 85 C, so with EN low every node is parked at VDD, where no PMOS has voltage across it (buffer bench, 1.9 nA at ff_hot).

Phase-noise estimator
---------------------

A separate unperturbed reference run differed from the perturbed run by 1e-4 to 2e-4 rad an impulse, about the size of the phase steps, because the two runs took different time steps near each impulse. The bench now holds a perturbed and an unperturbed copy of the circuit in one run, sharing every source. Charges of alternating sign cut the slow response of the wells about in half, so every charge now has one sign. A 10 uF short on a node read its noise 23 % high at 1 MHz on a tank whose inductor goes to ground, so the shorts are 1 F.

Coupling lag too small at the fast corner
-----------------------------------------

The single 1 kOhm and 80 fF section lagged each well 28 to 41 degrees, and the back-gate current of a PMOS in deep triode at the tank peaks leads the well by 34 to 43 degrees, so the net coupling phase was -4.8 to +7.9 degrees and ff_hot locked with Q leading. The replay run (coupling bench) records the coupled cores, replays the tank and rail waveforms into one PMOS pair with the wells as recorded, held at DC and swapped to the other mode, and takes the phase of the mode-selective current against the driving tank. Single sections of 250 to 650 fF with 1.5 to 2.4 kOhm reached 16 to 30 degrees at ff and -40 C and passed about half the well swing at ss and 85 C. Two sections (820 fF, 760 Ohm, 34 fF to VSS, 760 Ohm) now give 33 to 145 degrees of net lag over the five points, and ff_hot locks with I leading (scratch function runs at tt and ff_hot, 90.0 degrees).

Q-leading start kept at ff_hot, code 0, VTUNE 0.3 V
--------------------------------------------------

At ff_hot, code 0 and VTUNE 0.3 V (2.85 GHz) a start with Q kicked first stays Q-leading (wrong_sense, -90.16 degrees), although the replay reads 107 degrees of net lag there. The well swing depends on the mode there, 0.16 V with I leading against 0.25 V with Q leading, so the replay, taken in the I-leading mode, does not decide the sense at that point. Networks that return there (single sections of 310 to 820 fF with 760 Ohm) swing the wells 0.35 to 0.48 V, beyond the 0.22 V that the junction allows at 85 C. The architecture's fallback, an amplitude loop or a regulated core rail that removes the triode lead, was not needed: the point returns to I leading once VTUNE is decoupled (see "Cores coupled through the tuning node").

Start order does not set the sense alone
----------------------------------------

Core Q is now released by a peak detector on core I's tank, at 60 to 100 % of core I's final amplitude, and a latch holds the release until EN falls. Before the release, core I's signal reaches core Q's tank through core Q's wells at 3 to 5 % of its amplitude and about 45 degrees on the Q-leading side, so core Q grows from that seed and reaches I leading through the lock transient. t90 is 14 ns at tt and 35 ns at ff_hot (startup). The noise seed no longer decides the start.

Detector loading and false releases
-----------------------------------

The first detector coupled its reference gate from both tank nodes, which load each other in antiphase, so each 9 fF MIM loaded its tank with its full value (13.9 fF) and its mismatch was a tank mismatch. The reference gate is now the resistive mean of the two follower gates, and the load fell to 5.95 fF a node, mirrored by a dummy detector on core Q. A comparator with its tail in triode at inputs near 0.3 V, and a blanking RC that finished during a supply ramp before the bias ran, each released core Q with no signal on core I. Wide short inputs in their own wells, blanking from the bias mirror and a hold that clears the latch fixed both.

Well level slow and filter release shifted
------------------------------------------

The bias now refers its replica and clamp to core I's switched rail, and an output filter of 3.8 MOhm and 0.5 pF (with the wells' own 3.6 pF) brings the filtered well level to 13.8 nV per root Hz at 1 MHz at tt (bias_loop), against 1.2 uV at the loop output. Three faults remain. The reference is ready only 40 to 45 ns after EN at ss_cold, and the wells then slew against their 3.6 pF, so the start level comes at 158 ns there and the loop settles in 129 ns at tt (bias_startup). The wells draw DC current (rectified at the swing peaks, and junction leakage at 85 C), and through the filter resistor that shifts the well level by 18 to 35 mV at the release and keeps it moving after. The bias draws 0.338 mW at ff_hot. A filter resistor small enough for 2 mV at the release needs about 160 pF for the same corner. The next note gives the fix.

Loop bench with the header on
-----------------------------

With the load core's header on, the DC operating point of bias_loop put the core at its balanced rest, where the core current moves the header drop and the replica sees it about six times more strongly than its well, so the broken loop read -180 degrees at DC. The bench now drives the switched rail from a source at its running level, 98.7 % of VDD, and states that its margins are those of the loop around a fixed rail.

Switched rail renamed
---------------------

qvco_core now brings core I's switched rail out as a port for the bias, so inside the top level that node is xdut.vdds_i, not xdut.xcore.vdds_i. The function bench and the waveform measure probed the old name and failed. Both now use the port's name.

Sign-off run time
-----------------

The first whole sign-off run used 315 CPU-minutes. The trrandom start noise forced a time point every 10 ps, and every whole-circuit deck ran at a 2.5 ps step limit. The start noise now steps every 50 ps at 0.67 uA rms, the same density, the function bench runs at a 5 ps limit with KLU, and the start-up and re-enable benches at 10 ps. A 160 ns function run at tt fell from about 330 s to 154 s of CPU with the frequency 0.03 % and the I/Q lag 0.02 degrees apart (scratch runs of the first landing's circuit); KLU took a further 15 % off a 60 ns run with the same time points. The phase-noise bench now injects impulses on one side of each symmetric pair and mirrors the other, which halves its long paired run.

A second round (the README's table) took the function bench to an 8 ps step limit, the trim to 6 ps and the model, coupling and wrong_sense benches to KLU at 4 ps, and the whole run then used 173 and 184 CPU-minutes on 8 cores, against about 150. A third attempt, the function bench at a 10 ps limit, saved only about 10 % of its CPU (68 to 61 s a run at tt) and doubled its amplitude ripple, so it was not kept. The phase-noise bench, seven runs of about 570 s, is now the largest share, and its impulse count and spacing are held by its own convergence (pnoise_convergence). This is open. The runs of 2026-12-24 used 176 and 206 CPU-minutes for the same circuit, and at 206 CPU-minutes a two-core machine would need at least 103 minutes, within the 120 minutes of CI but with little room.

A fourth round followed the sign-off's 30 samples at ss_cold and ff_hot, which brought the function bench to 97 runs: the landed run at e41bd56 did not finish within CI's 120 minutes. Two things held the bench's step below its limit. The trrandom start noise forces a time point every 50 ps for the whole run, and after each forced point the step restarts small, so the steady window took about 11 points every 50 ps at tt. The noise only seeds the start, and the cores run within 5 ns of EN at 1.8 and 1.98 V and by about 50 ns at 1.62 V, so the function bench now draws the same noise from the run's seed into PWL sources for the first 30 ns (100 ns at 1.62 V) and none after. The window also opens per supply once the wells have settled: 210 ns after EN at 1.62 V (the loop settles about 162 ns after EN at ss_cold), 160 ns at 1.8 V (one sample at tt still moved 5.8 mV at 160 ns) and 70 ns at 1.98 V (the wells hold within 1 mV from 20 ns at ff_hot, and 0.96 mV at ff, -40 C, 1.98 V). With the step limit at 10 ps the nominal lag moved by 0.03, 0.01 and 0.01 deg at tt, ss_cold and ff_hot against 8 ps, and the ripple did not double as it did with the trrandom grid; at 12 ps it moved 0.05 deg at ff_hot, at 16 ps 1.1 deg there (scratch runs, /work/runs/speed). The seven nominal runs of the bench used 19.9 CPU-minutes in all, with runs of about 1.9, 3.5 and 3.7 minutes at ff_hot, tt and ss_cold under a full machine, against about 5 minutes each before (/work/runs/newfn). The start benches keep the trrandom noise, because they measure the start.

The whole run at 0759d6d then took 98.3 minutes on 8 cores and 589.5 CPU-minutes, but each of its seven phase-noise runs was stopped at the sign-off's 30-minute time-out in its paired run, which had run for more than 24 minutes (at tt it starts 6.2 minutes into the command, after the pilot and the small-signal runs). At 6bf4183, before the well stage drew from both switched rails, a whole phase-noise run took about 15 minutes. The cause of the slower paired run has not been found; the phase-noise rows give no value until it is, and they are listed (phase_noise). The same run met well_forward_hot (0.013 V at tt, 85 C, mean plus 3 sigma over 20 samples, against 0.084 V at 6bf4183), the first run of bias_level since the split well stage; its cause was not read further.

Well current through the filter
-------------------------------

Scratch runs of bias_startup showed that the 18 to 35 mV at the release were not leakage. The wells behind their 20 kOhm feeds (about 1 pF each, mostly the coupling MIM) had not settled when the bypass opened, and the 20 um bypass switch kicked the 0.5 pF filter node. After the release the wells carry 10 to 20 nA of DC current, of either sign (rectified at the tank peaks at tt, pushed in at 85 C), and through 3.8 MOhm that alone moves the level by tens of mV. The filter now sits on a gate. The loop drives a small output of its own (one unit of resistor and pull-down, the replica's well only), and a copy of its pull-down current drives a separate well stage of eight units, whose gate is filtered by 7.6 MOhm into 3 pF of MOS capacitance. The wells' DC current then flows only through the well stage's 2 kOhm. A native follower drives the gate while bypassed, so the 3 pF charges in a few ns, and its raised sink goes off one gate delay after the bypass opens. The well feeds fell from 20 to 5 kOhm, so the wells follow VWELL within about 5 ns. The filtered level carries 13.1 nV per root Hz at 1 MHz at tt, the loop's unity-gain frequency is 21 MHz with 89 degrees of margin, and the release moves the wells by 0.2 to 2.3 mV (bias_loop and bias_startup at tt, ss_cold and ff_hot).

Charge left in the filter resistor
----------------------------------

With the gate filter in place the filtered gate still drifted by 12 mV over 600 ns after the release at tt. The res_high_po model puts half of each segment's capacitance to its body at each end, and while the bypass was closed the internal nodes of the 7.6 MOhm chain (about 320 fF, 0.25 us) lagged the rising gate. After the release that charge drained into the 3 pF. A body on the filtered node removed the drift but coupled the unfiltered end into the gate and doubled the noise. The bypass now also holds every second tap of the chain, so each quarter settles in about 15 ns, and the gate holds within 0.1 mV after the release (scratch runs of bias_startup at tt, 700 ns).

Follower on with EN low
-----------------------

The native follower conducts at zero gate voltage, so with EN low it drew 21 to 31 uA from VDD through its sink, and with the sink cut it lifted the well stage's gate until the well stage drew 44 uA through the hold switch. Its drain, its sink and its gate node are now cut or held low with EN low, and bias_startup reads 0.1 nA to 0.45 uA with EN low.

Reference start in the whole circuit
------------------------------------

In the whole circuit the reference took 50 ns at tt and about 90 ns at ss_cold to run, against 10 to 40 ns in bias_startup, and at ss_cold core I started only at 100 ns. EN carries the buffers and ctrl there, so its edge is slower and the MIM kick of the start-up node is smaller, and the start-up device that follows that node faded as ng rose. A second start-up device now pulls the reference's PMOS gate down directly while the start-up node is high, and a stronger pull-up holds that node high until the reference carries about a third of its current. The reference runs within 10 ns at tt and ss_cold, and startup at ss_cold gives t90 of 78 to 89 ns over two samples.

Start level at ss_cold
----------------------

At ss_cold the loop rests on its clamp, and the copy of its current into the well stage reads 6 % low there, because the copy's drain sits 0.5 V below the loop output's and its limiter sees a smaller drain voltage. The wells settle 20 mV short of the loop's own level (0.33 against 0.35 V), so the bench's start level, taken against the loop's level, is never reached before the release. A low-threshold mirror lifted the copy's drain but turned the error to 13 % high at tt, through the PMOS mirror's own drain mismatch, and was undone. The static error is now fixed (see "Copy of the loop current at ss_cold"), and the start level is still late.

Loop settling at tt
-------------------

At tt the loop output settles in 79 ns, against 60 ns. The clamp generator's diode carries only the difference of two mirrors (18 and 15 uA), so it rises only once the reference has settled from the start-up kick, about 30 ns after EN. Until then the loop output cannot leave VDDS and the comparison node winds up to the rail, and it comes back at about 10 mV per ns. A MIM kick on the clamp diode and a larger kick on the CTAT node did not help and were undone. The anti-windup below fixed it (see "Loop wind-up after enable").

Cores start late at ss_cold
---------------------------

At ss_cold the cores reach full swing 70 to 90 ns after EN, and the rectified well current at 0.35 V of forward bias pushes the wells up by 0.13 V as they start. The well stage brings them back with a time constant of about 20 ns, so over the function bench's window at 110 to 140 ns the well level still moved 23.5 mV. The function bench now opens its window at 160 ns at 1.62 V and at 110 ns otherwise.

Phase-noise pilot stopped on cycle jitter
-----------------------------------------

With the well level settled, the phase-noise pilot runs at tt and tt, 85 C still stopped on their settle check: one cycle's period, at the 6 ps step and with the start noise running, spreads by 0.06 to 0.09 ps, and the tolerance is 2e-4 of 407 ps (0.081 ps), although the mean period moved by only 0.01 ps in 10 ns after 110 ns (pnoise at tt). The check now takes the period as a trailing mean of eight cycles, and a test keeps it failing on a drift of the mean. On the tt pilot it then reads the circuit settled at 93 ns. The bench has not been rerun with it.

No start in three mismatch samples at ss_cold
---------------------------------------------

In the whole sign-off run, samples 7, 8 and 9 of the startup bench at ss_cold never released core Q within 160 ns, while the other seven started in 67 to 89 ns. A rerun of sample 7 shows the clamp diode at 0.72 V instead of 0.82 V, so the loop output rests at 0.06 V of forward bias and core I barely grows. The clamp current is the difference of a 18 uA and a 15 uA mirror, so each mirror's mismatch reaches it about seven times larger. Doubling the lengths of the clamp generator, the CTAT stack and the limiters moved the nominal clamp, and 8 of 10 samples then failed, so that change was undone (attempt 1).

Scratch runs of the bias alone (VDDS on VDD, the loop's comparison node held at the rail so that the output rests on its clamp, 160 ns) then measured where the spread comes from. A 40-seed mismatch run gives a clamp of 0.38 V mean and 0.14 V sigma at ss_cold, -40 C (0.015 to 0.71 V), and 0.10 V sigma at ss, 85 C. Shifting each device's gate by its own threshold sigma from the kit's mismatch coefficients (3.36 mV um for nfet_01v8, 10.9 mV um for pfet_01v8_lvt) reproduces that sigma, 0.140 V, and names the devices: the reference's PMOS mirror XMP1 and XMP2 (0.080 and 0.078 V each), its diode XMN1 (0.050 V), the CTAT mirror XMPC and XMGA (0.047 and 0.037 V) and the limiter diode XMCLD (0.021 V). The low-threshold PMOS has three times the nfet's mismatch coefficient, and these devices are 4 to 7 um2.

Attempt 2 gave the reference, the CTAT mirror and the limiter four times the area at the same ratios (L 2 and L 1). The clamp sigma fell to 0.066 V at ss_cold, and to 0.032 V with the reference and the CTAT mirror at L 4, but the larger reference settles slowly from its start-up kick: its diode overshoots and relaxes over about 100 ns, so the clamp and the loop output reached their level only 60 to 100 ns after EN, against 20 to 30 ns now, and with L 4 only after about 200 ns at tt. Attempt 3 added MIM kicks from EN on the clamp diode and on the CTAT mirror gate, so that the clamp current would be there before the subtracted reference copy: the output overshot to 0.6 V of forward bias within 10 ns and the wells to 0.7 to 0.8 V at tt and ff_hot, and then fell back below the clamp until the reference settled, so nothing settled sooner. Both were undone. Attempt 4 moved the reference's PMOS mirror (and the target and cascode mirrors on its gate) to pfet_01v8, whose coefficient is 5.86 mV um. The pg-to-ng start-up switch then deadlocked the reference at tt and ss_cold, because the regular PMOS conducts too little in the diode stack that the switch forms; a PMOS that injects current into ng while the start-up node is high started it at every corner. The mirror's share fell from 0.080 to 0.047 V, but at ss_cold the regular PMOS needs 1.23 V of gate drive, the CTAT stack's feed went out of saturation, and with the clamp centred at 0.03 V at tt, 85 C the ss_cold clamp fell to 0.001 V. Attempt 5 made the CTAT follower XMX a regular nfet, so that the subtracted share would shrink: centred the same way, the ss_cold clamp fell to 0.07 to 0.09 V and the sigma rose. Both were undone. A fast clamp with a third of today's sigma needs the subtracted current from a source other than the reference's 4 um2 low-threshold mirror, at a current that the bias's 0.3 mW leaves no room for, or a core that starts at ss_cold with less forward bias. This is open.

Core Q seeded on the Q-leading side
-----------------------------------

At ff, -40 C and 1.98 V the whole circuit locked with Q leading (function, -89.91 degrees) although the net coupling phase there is 28.6 degrees lagging. While core Q is off, core I's swing reaches core Q's tank through its wells and the drain junctions of its PMOS pair, a capacitive path that seeds core Q on the Q-leading side (note above). A PMOS now shorts core Q's two wells together until the release, and an identical device, always off, sits across core I's wells so that both cores carry the same load. With it the function bench at that crossing locked at 90.04 degrees (scratch run). Once the tuning-node capacitor below was in, the crossing locked at 90.09 degrees with or without the switch, but startup at ss_cold still reached t90 in 79.5 ns with it against 91.1 ns without it (scratch runs), so it is kept. Switches of W 16, 8 and 4 um gave the same lock and took the well swing at ff_hot from 0.2175 to 0.2103, 0.2139 and 0.2148 V (coupling bench), so W 4 is used.

Cores coupled through the tuning node
-------------------------------------

At ss, 85 C and 1.62 V the whole circuit locked with Q lagging I by 62.4 degrees, and the phase-noise pilot there read 55 degrees at 160 ns and 57 degrees at 480 ns, while qvco_core alone on the coupling bench's sources locked at 86.8 degrees (scratch runs). VTUNE carried 0.10 V peak to peak: it reaches the varactors through the bench's 1 kOhm with only their wells on it, and both cores' varactors draw their second-harmonic current from it. The two cores' second harmonics cancel only in exact quadrature, so VTUNE coupled the cores a second time. A 2 pF MIM on VWELL, tried first, cut VWELL's own ripple from 29 to 4 mV and left the lock at 62.3 degrees, so it was not kept. A 4 pF MIM from VTUNE to VSS inside qvco_core cuts the VTUNE ripple to 8 mV, and the lock at ss, 85 C becomes 90.27 degrees with equal amplitudes; wrong_sense then returns to I leading at all twelve points, ff_hot at code 0 and VTUNE 0.3 V included (89.99 degrees), where every coupling network had failed (scratch runs of function and wrong_sense).


Well level noise at ss_cold
---------------------------

Before this change the filtered well level carried 13.1 nV per root Hz at 1 MHz at tt but 18.6 nV at ss_cold (scratch runs of bias_loop), against 15. A noise run of that bench with each device's share printed puts 78 % of it in the eight well-stage sinks XMW, half flicker and half channel noise, which the well stage's resistors turn into voltage. The well stage carries the most current at ss_cold, where the loop rests on its clamp at 0.33 V of forward bias. Twice the gate-filter capacitance gave 17.8 nV and twice the well stage gave 15.4 nV at 0.57 mW of bias power, so both were undone. Longer sinks lower both parts, because at the same current a longer device has less transconductance and more gate area. With XMW and XMDW at L 12 the level carried 11.6 nV at ss_cold, but the release moved the wells 3.8 mV at ss_cold and 4.5 mV at tt. At L 6 it carried 15.3 nV. A shorter XMDW of the same W/L (W 2, L 4) under L 8 sinks copied the loop current 12 % high. XMW and XMDW are now at L 8, and the filtered level carries 13.5 nV at ss_cold and 10.6 nV at tt (bias_loop, scratch runs of the circuit with the wind-up fix). The slower well stage then moved the wells 2.57 mV at the release at ss_cold, and the release timer's resistor went from 360 to 420 um, so the bypass opens 154, 209 and 118 ns after EN at tt, ss_cold and ff_hot and the release moves the wells 0.54, 1.56 and 0.36 mV (bias_startup). Before this change VWELL was 78 % of the phase-noise estimate at ss_cold, -112.87 dBc/Hz against -106, and after it 63 % of -115.13 dBc/Hz (scratch pnoise runs). At ss_cold the well pushing is steepest, because the loop rests on its clamp at 0.33 V of forward bias, so VWELL stays the main source there. This is open.

Loop wind-up after enable
-------------------------

The comparison node y wound up while the clamp gate cl was still rising, 25 to 30 ns after EN. The loop output could not leave VDDS until then, so the replica current stayed below the target and y ran to about 1.5 V, against 0.82 V at its working point. It came back at about 15 mV per ns, and the loop output settled 78 ns after EN at tt (bias_startup). A low-threshold PMOS (XAW) from y to VSS, with its gate on cl and its well on VDD, now holds y one PMOS drop above cl, and y peaks at 1.0 V at tt. The MIM on y is removed, so y slews on its device capacitance alone, and so is the pull-up that preset y to VDD while nrdy was high, because it would fight XAW. The loop output then settled 52.0, 52.8 and 11.9 ns after EN at tt, ss_cold and ff_hot, and 43.0, 43.6 and 4.5 ns after the supply ramp, and bias_loop gave 42 MHz of unity-gain frequency with 81.3 degrees of margin at tt, against 21 MHz and 89.5 degrees before (scratch runs). With the quieter well stage below, the sign-off run of 2026-12-24 gives 50.8, 53.8 and 11.9 ns (bias_startup) and 41 MHz with 81.4 degrees (bias_loop at tt).

With XAW's well on y the loop settled in 50.8 ns, but the device leaked at the working point and moved the loop's level from 0.090 to 0.084 V. With the MIM kept the loop settled in 64.7 ns, and with half the MIM in 58.4 ns. Neither was kept. With y lower on the clamp, the loop output's clamp falls by 2 to 4 %, to 0.308, 0.155 and 0.030 V at -40, 27 and 85 C at tt (scratch operating points of the bias alone).

Wells still settling at the release
-----------------------------------

The 2.3 to 2.5 mV that the release moved the wells at ss_cold did not come from the bypass's charge. The wells were still rising at the release, about 0.1 mV per ns, while the filtered gate held within 0.3 mV. They follow the well stage with a time constant of about 20 ns, and the cores' start at 70 to 90 ns pushes them again. Without the wind-up the wells no longer get the overdrive that the loop used to give them on its clamp, and the error at tt rose from 0.15 to 1.96 mV. Four ways to bring the wells in sooner were tried and undone (scratch runs of bias_startup):

- The copy at twice the loop current into a 2:1 PMOS mirror gave 1.34 mV at tt but 2.25 mV at ss_cold.
- A 6 by 6 um MIM on n1 gave 1.40 mV at tt, but the gate driver rang with 55 mV of overshoot.
- Half the MIM back on y gave 1.60 mV at tt, but the loop then settled in 58.4 ns.
- A 0.5 to 1 uA bleed through the mirror's diode, with an equal sink on n1, gave 0.39 to 0.89 mV at tt, but the earlier wells disturbed the switched rail and the loop took 58.6 to 61.9 ns.

The release timer's resistor went from 320 to 360 um, so the bypass opened 129, 179 and 98 ns after EN at tt, ss_cold and ff_hot, and the release then moved the wells by 1.07, 1.51 and 0.91 mV from EN and by 0.38, 0.58 and 0.39 mV after the supply ramp (bias_startup). The quieter well stage (see "Well level noise at ss_cold") took the timer to 420 um. At tt the release falls inside the function bench's window, as before, and the wells move 2.2 mV in that window at tt against 0.4 mV before (function at tt, limit 5 mV).

Copy of the loop current at ss_cold
-----------------------------------

Two drain-voltage differences made the copy into the well stage read low at ss_cold. The copy's limiter saw 0.24 V less drain voltage than the loop's, and the PMOS mirror's diode saw 1.26 V from source to drain against 0.64 V at its output n1. The wind-up fix lowers the loop limiter's drain, which took the shortfall from 21 to 16 mV. A PMOS with its gate on VSS (XMPK) in series with the diode now holds the diode's drain about one threshold above ground, close to n1. The wells then sat 3.5 mV short of the loop output at ss_cold and 0.3 mV short at tt (scratch runs of bias_startup). With the longer well-stage sinks they sit 6.7 mV short at ss_cold and 1.6 mV short at tt (bias_startup, sign-off run of 2026-12-24). A copy at twice the loop current left them 17 mV short and was undone.

The wells reached their start level 136 ns after EN at ss_cold in those scratch runs, and reach it 167.5 ns after EN with the longer sinks (bias_startup, sign-off run of 2026-12-24), against 40 ns. The loop output is within 10 mV of its level only about 50 ns after EN, because cl still climbs 13 mV after 30 ns, the well stage's gate arrives about 45 ns after EN, and the wells follow with a time constant of about 22 ns until the cores' start pushes them back. Meeting 40 ns needs a clamp that settles by about 30 ns (see "No start in three mismatch samples at ss_cold") and a well stage several times faster, that is a lower resistor at a higher current. This is open.

Wider phase-error spread and slower start at ss_cold
----------------------------------------------------

The whole sign-off run after the seed switch, the tuning-node capacitor and the bias changes gave a phase-error sigma of 1.60 degrees over 25 of 30 samples at tt, against 1.10 degrees over 27 samples before, and 6 of 10 start-up samples at ss_cold started within the limit, against 7. Each change of the netlist reorders the kit's mismatch draws, so a sample number names a different draw in each circuit and samples cannot be compared one by one. Scratch runs of the first 13 samples of function at tt gave a sigma of 1.14 degrees before the seed switch and the tuning-node capacitor and 1.67 degrees after them, with the first bias (11 of the 13 samples measured in each), so the spread may come from removing the second coupling path through VTUNE, which also pulled the cores at tt. The anti-windup lowered the ss_cold clamp by 2 to 4 %, and the nominal start at ss_cold went from 79.5 to 81.6 ns (startup). The cause of the wider spread has not been isolated. It belongs to the phase-error work that follows.

Coupling resistors set by their heads
-------------------------------------

Each 760 Ohm coupling-section resistor was 54 % head resistance (409 Ohm), so its value and its match followed the contacts, and the n-well's own resistance was in no netlist. The eight resistors are now W 2.85, L 5.42 (115 Ohm of head, 85 % body), and each PMOS body has an estimate of its well resistance from the kit's n-well sheet value and a 6.2 by 13 um well inside a full tap ring (0.028 squares, 47 Ohm at tt).

Without the estimate, as on an extracted core, the well swing at ff_hot was 0.2232 V against the 0.22 V of well_swing_hot (0.2170 V with it), and the net lag at ff, -40 C, 1.98 V came within 8.2 degrees of the 20 degree bound. The shunt MIM of each section went from 34 to 41 fF, which adds lag at every point and takes the swing down. A 5 % smaller coupling MIM moved the swing by less than 1 mV and was not kept. The coupling bench now gives these net lags, in degrees, at the two band ends of both cores:

=========================  ======================  =========================
Point                      With the well estimate  Without the well estimate
=========================  ======================  =========================
ss_cold                    100.9 to 114.7          99.0 to 113.4
ss, 85 C, 1.62 V           121.3 to 149.6          118.0 to 147.9
tt                         89.0 to 122.0           not run
tt, -40 C                  75.0 to 94.4            not run
tt, 85 C                   108.5 to 144.8          not run
ff_hot                     58.8 to 112.3           54.0 to 107.2
ff, -40 C, 1.98 V          33.1 to 50.5            31.3 to 48.2
=========================  ======================  =========================

The estimate moves the net lag by at most 5 degrees, and both crossings stay within 20 to 160 degrees either way. The well swing at ff_hot is 0.2103 V with the estimate and 0.2162 V without it. The lock time constant from the bench (tank I detuned 2 fF a node) is 7.5 ns at ss_cold, 6.4 ns at tt and 5.2 ns at ff_hot, and the coupling ratio is 0.046, 0.077 and 0.108 at the bench's loaded tank Q of 2.4 to 3.0. Core Q comes up 32 to 54 degrees short of quadrature (next note), so the lock slot at ss_cold is at most 7.5 ns times ln(tan(27 deg) / tan(3 deg)), about 17 ns, after about 5 ns of growth. These are the coupling bench's runs coupling3_* in /work/runs/core, and coupling_sh44_nornw_ff_hot and coupling3_nornw_ss_cold on scratch copies with the four well resistors at 1 mOhm.

Cycle slip at core Q's release
------------------------------

Core Q used to be released from a DC state of its own. Its header opened only at the release, while core I's wells had been pumped by the start and sat about 0.2 V above core Q's. Core Q then ran 20 to 38 MHz above core I for about 30 ns and the pair passed through antiphase (startup at ss_cold, least lag -173.5 and -168.0 degrees in samples 1 and 2). Before the release core Q also carried 2 to 2.5 % of core I's swing on the Q-leading side, although its wells were shorted together.

Core Q's header now opens with core I's, and an nfet_01v8 switch (W 54) across core Q's tank holds it at its DC balance until the release, with an identical switch, always off, across core I's tank. Core Q's rail, wells and common mode then settle with core I's. One sample read 1.5 mV between the four wells, 9 mV between the rails and 14 mV between the common modes just before the release, and under 1 mV on the rails and common modes 10 ns after it (a scratch rerun of startup sample 1 at ss_cold with the wells and rails saved). The header driver was doubled to carry both header gates. With the tank held, the switch that shorted core Q's wells is no longer needed and was removed with its dummy. The seed on core Q's tank before the release then lags core I by 93 to 101 degrees at 1.1 to 1.8 % of its swing, against 76 to 90 degrees with the well switch (startup samples 1 and 2 at ss_cold). The well switch was also the worst device of the oxide measure (2.50 V at tt and 2.78 V at ff, -40 C), and the core's worst device now reads 1.86 V at tt (function at tt, /work/runs/core/function2_tt, before the shunt change). At ff_hot the core's worst devices are the tank's own at 2.07 V, and 2.09 V at ff, -40 C, 1.98 V, where the tank switches see the same 2.09 V from drain to source (function at ff_hot, /work/runs/core/function3_ff_hot). The wrong-sense starts at ff_hot return to 89.65 to 89.88 degrees at both codes and VTUNE ends (/work/runs/core/wrong_sense_ff_hot), and the re-enable at ss_cold gives t90 of 93.7 ns with a least lag of 44.4 degrees (/work/runs/core/restart_final).

The pair no longer passes through antiphase: over 10 samples at ss_cold the least lag after the release is 36.2 to 57.6 degrees in the eight samples that release core Q, and the seed before the release lags core I by 93 to 104 degrees at 0.9 to 3.1 % of its swing (startup at ss_cold, /work/runs/core/startup_final10). Three samples meet the start-up limit (84.0 to 94.4 ns), five release core Q 75.6 to 103.1 ns after EN and settle 27 to 33 ns later, and two (samples 7 and 9) never release it. What remains is the growth of core Q itself. Core I's frequency falls about 73 MHz (2.8 %) from small to full amplitude, and core Q, growing from about 1 % to full amplitude in about 5 ns, runs up to 47 MHz above core I meanwhile (sample 1), beyond the 0.9 % lock range at ss_cold. Core Q therefore comes up 32 to 54 degrees short of quadrature and closes on it with the lock time constant, so t90 comes 19 to 33 ns after the release. That is inside the 40 ns that the start-up budget gives core Q. The release itself comes 64 to 100 ns after EN instead of 50 ns, and some samples never release core Q, because core I starts late (next note and "No start in three mismatch samples at ss_cold").

Wells above VDD when the headers close
--------------------------------------

When the headers close, the switched rails step from about 0.4 V to VDD and the tank common modes from 0 to about 0.6 V. The PMOS junctions and the coupling MIMs carry both steps into the wells, which jump about 0.45 V above VDD at ss_cold and 0.8 V at ff, -40 C, 1.98 V, and push VWELL itself to 1.73 V. The wells then follow VWELL down with about 20 ns. At ss_cold the forward bias is -0.31 V 10 ns after EN, -0.11 V at 30 ns and crosses zero only at 50 ns, as VWELL falls once the bias runs, so core I starts growing only about 55 ns after EN (the scratch rerun of startup sample 1 at ss_cold). The bias must sink that charge (about 0.45 V on each well's 1 pF) within a few nanoseconds of EN for the start budget's 20 ns, or the wells must be held at VWELL while the headers close. The well hold described under "Well kick at the header edge" now ties each well to its own switched rail while the headers close.

On bank switches over the limit
-------------------------------

With the two-switch units in, the function bench at ff_hot read 2.024 V in the band bank. The device was an on switch of bit 3 (XS3N of core I's bank), gate to drain, 7.2 ns after EN, and the same switches read 2.011 V in the steady window. Their gate sat on D3, which ctrl holds at the supply and which the bottoms' ripple lifted up to 9 mV above it through the switch gates, while the on bottoms swing from -0.03 to +0.06 V about VSS (the unit current through the on switch and the second harmonic through the hold). The off switches stayed below 1.82 V. Each bit's switch and hold gates now sit at 0.95 of D through a 25k and 475k res_high_po divider, which also keeps the bottoms' ripple off D, and the on switches read 1.91 V. The largest figure of the bank then moved to the bit inverters' output DN, which CM's step at the header's closing kicked 2.6 mV above the supply through the gates of the level switches XPM. A 60 fF MIM on CM and a 2.52 um pull-up in each bit inverter hold DN within the supply, and 100 fF on each gate node keeps the gates' common-mode ripple off D. The bank then reads 1.9791 V in the steady window and 1.98001 V over the run, 20 ps after EN, where the supply node itself stands 12 uV above 1.98 V as the enable's charge flows back through the supply's 0.1 Ohm (function at ff_hot, nominal, scratch runs). The divider draws 4 uA for each set bit at 1.98 V, EN low included.

Note that at ff_hot the supply itself is at the limit, so every static gate held at VSS under a source at VDD reads exactly 1.98 V.

Cost of the two-switch units
----------------------------

An AC run of one bank at tt, with both tank nodes at 0.9 V and driven in antiphase at 2.44 GHz (scratch run), gives these figures a side:

========================  ===============  ===============  ====================
Figure                    One switch       Two switches     Two, gates at 0.95 D
========================  ===============  ===============  ====================
Step (LSB)                25.6 fF          23.5 fF          23.5 fF
Code 0                    38 fF            71 fF            71 fF
Bank Q at code 0, 8, 15   3.5, 16.1, 31.5  7.1, 17.3, 28.9  7.1, 16.9, 27.5
========================  ===============  ===============  ====================

The step falls 8.2 %, against about 9 % in the plan. Against the inductor's own loss (2.1 mS a side at Q 10), the bank's loss changes by -0.5 % of the tank's loss at code 0, +0.2 % at code 8 and +1.4 % at code 15, so the tank Q moves by about 1 % at most. The higher code-0 capacitance lowers the top of the range by about 1.2 %.

The trim bench at tt (scratch run with this bank) gives:

=======  ====  ===========  ================  ================
Supply   Code  Margin       Drift to -40 C    Drift to 85 C
=======  ====  ===========  ================  ================
1.62 V   10    59.0 MHz     +86.3 MHz         -45.2 MHz
1.8 V    9     79.2 MHz     +60.5 MHz         -36.8 MHz
1.98 V   8     71.2 MHz     +73.8 MHz         -28.8 MHz
=======  ====  ===========  ================  ================

At 1.62 V code 3 against code 12 gives 37 MHz a code at VTUNE 0.3 V and 23 MHz at 1.5 V, and the chosen code tunes 2.341 to 2.659 GHz at -40 C and 2.320 to 2.618 GHz at 85 C (318 and 298 MHz, against the 250 MHz of the tuning budget). The cold drift reaches +86.3 MHz, 14 MHz above the +72 MHz that the budget carries. With the measured drifts, one step and 10 MHz a side, a code needs about 258 to 272 MHz before the supply pushing, which the chosen code still covers. Note that the bench chose a different code at each supply, so its 27 C measurement runs at the run's own supply and not at 1.8 V, and Kvco still changes sign once at every supply.

Buffer nodes beyond the rails
-----------------------------

The buffer bench at ff_hot read 2.08 V in its steady window. The driver's gate Y3 overshot VDD by 0.095 V and VSS by 0.044 V at the start of each edge, and Y2 and Y did the same by 0.05 to 0.08 V, because the previous stage's 10 to 20 ps edge pushes charge through Cgd before the holding device lets go. The overshoot goes as Cgd times the holding device's on-resistance times the slew, so the width of a stage drops out of it. The attempts that did not work (buffer bench, scratch runs):

- Weaker second and third stages lowered the steady figure to 2.00 to 2.04 V, but took the duty to 64 % and the enable time to 21 ns at ss_cold.
- A MIM from Y1 to Y3 that cancels the kick moved the stress to Y1 (2.04 to 2.10 V), and one from Y2 to Y stopped the output at ss_cold.
- A cascoded driver (a PMOS cascode gated by VSSL in its own well, an NMOS cascode gated by VDDL) held every device within 1.86 V at ff_hot, but at ss_cold the output swung only 1.17 V and the enable took 21 ns, and the power at tt rose 27 to 39 %.

Every node but the output now swings between quiet rails (VDDL and VSSL, each a 2 um wide res_high_po and 1.3 pF), which the buffer's own current holds 0.12 to 0.15 V inside the supply. The footers and pull-ups take a local enable (ENL), so that their gates' kicks stay off the EN pin, and the driver is 24 and 9 um instead of 20 and 7.5 um, so that the output still reaches 0.97 of VDD at ss_cold with its gate swing reduced. The buffer bench then reads:

=======  ======  =========  ======  =====  ===============
Corner   Duty    t_on       Swing   Power  Power before
=======  ======  =========  ======  =====  ===============
tt       50.2 %  2.05 ns    1.87 V  1.54   1.63 mW
ss_cold  50.5 %  3.28 ns    1.58 V  1.10   1.25 mW
ff_hot   49.6 %  1.23 ns    2.05 V  1.99   2.14 mW
=======  ======  =========  ======  =====  ===============

The swing includes the output's own overshoot. That overshoot (2.03 V and -0.02 V at ff_hot) still puts the driver's NMOS at 2.02 V and its PMOS and the output pull-up at 2.00 V from drain to source. Only a cascoded output removes it, at the cost shown above. This is open.

Preset pulse below VSS
----------------------

PRE dipped 0.08 V below VSS when ENB fell, because it floats between its pull-down turning off and its series pull-up turning on while ENB's edge couples into it, and the preset inverter read 2.07 V (function at ff_hot, 2.5 ns after the start of the run). On the quiet rails it still reads 2.07 V, because at EN's edge no current flows yet and the quiet rails still sit at the supply. Taking the preset's enable from a slow inverse of ENL, so that PRE rises once the rails have dropped, delayed the preset past core I's common-mode step at ff_hot, and X then reached 2.35 V, so that change was undone (function at ff_hot, scratch run). This is open.

First stage at core Q's release
-------------------------------

At ff_hot the Q buffers' input X reaches 2.20 V 7.7 ns after EN (2.31 V before the quiet rails), and the buffers read 2.40 V at ff, -40 C and 2.23 V at tt (function, nominal). Those two figures have not been traced to a device. Core Q's header closes there, 2 ns after the preset pulse has ended, and tank Q's common mode steps from 0.4 to 1.0 V. The coupling MIM passes 0.8 of that step to X on top of the swing, and the self-bias takes about 12 ns to bring X back. The I buffers see the same step at core I's header 0.4 ns after EN, inside the preset pulse, and their X stays within the supply once ENL rises fast enough: with a 1 um local pull-up the footers were still off at the step and X reached 2.43 V. This exposure belongs to the core's start. A core Q header that closes with core I's puts the step inside the preset pulse. Core Q's header now closes with core I's, and the tank hold keeps core Q's common mode with core I's, so the Q buffers see the step inside the preset pulse too.

Clamp from a junction voltage and a resistor ratio
--------------------------------------------------

The clamp was the 4.8 uA difference of two mirrored currents, so its spread was that of the reference's own mirror (see "No start in three mismatch samples at ss_cold"). Attempt 6 built it from a pnp pair: an OTA forced the dVBE of one and eight units across four resistor units, and twice that current into 17 of 30 units set VBE less 8.5 dVBE across the whole string. Over 20 mismatch samples it gave a clamp sigma of 0.0167 V at ss_cold and 0.0091 V at ss, 85 C, a mean near 0.30 V at ss_cold and a DC forward bias at ss, 85 C of 0.062 V at +3 sigma (bias_level, scratch copy of commit 6721603 in /work/runs/bias/level_pnp_pair_sscold).

The kept circuit runs both pnp stacks from copies of the reference current and uses one OTA, which holds the node x at e2. R1 from x to VSS carries e2 / R1 and R2 from e1 brings dVBE / R2 into x, so the clamp current is VBE less R1/R2 times dVBE over R1, formed in one node. The OTA's Miller capacitor sits across XPO because x carries its own pole near 30 MHz. Over 20 mismatch samples the clamp sigma is 0.0213 V at ss_cold and 0.0080 V at ss, 85 C, the clamp mean at ss_cold is about 0.37 V (0.336 to 0.415 V) and the forward bias at ss, 85 C is 0.052 V at +3 sigma (bias_level in /work/runs/bias/level_rework_sscold). At tt the figures are 0.0152 V, 0.0071 V and 0.046 V, and at ff_hot 0.0071 V and 0.0005 V (level_tt, level_ffhot). It was kept over attempt 6 because its -3 sigma end at ss_cold sits near 0.31 V, against about 0.26 V, and its hot end is lower. The copy into the well stage still adds up to 33 mV at ss_cold (well_copy_error_mv, sigma 15 mV).

Clamp and wells late after EN
-----------------------------

With the real ctrl and headers in bias_startup, the loop output's forward bias 20 to 30 ns after EN is still 0 V at ss_cold (start_level_v -0.0014 V), and the loop settles only 281 ns after EN (/work/runs/bias/startup_real_ss_cold). A scratch run of one copy without buffers at ss_cold, no mismatch, shows three causes (/work/runs/bias/scratch_start). The start-up node su falls only about 30 ns after EN although the reference runs at 6 ns, because XMS3 discharges the MIM kick slowly at ss_cold, so the hold on the loop output and the wells is released only at 33 ns. The clamp's OTA slews: x passes e2 (0.82 V) at about 50 ns and overshoots to 1.03 V at 70 ns, so cl reaches 0.93 V and the loop output 0.95 V of forward bias 50 ns after EN. The wells then follow through the well stage's gate, which is charged by the copied loop current, and reach 0.44 V at 60 ns. The same bench from the supply ramp leaves the wells at 0.57 V of forward bias at 300 ns while the loop output rests at 0.07 V. This is open.

Clamp amplifier stability
-------------------------

The clamp and the wells late after EN, and the supply ramp that left the wells at 0.57 V of forward bias while the loop output read 0.07 V, had one cause beyond the start-up node: the clamp's OTA loop was unstable. Broken at the gate of XOB (AC from the operating point of the bias alone), it had -10.5 degrees of margin at 20 MHz at ss_cold and -2.9 degrees at 12.8 MHz at tt, with 37 and 27 dB of gain at DC. In transient the bias alone never settled: x, po and cl swung in a limit cycle of about 100 ns (cl 0.57 to 0.97 V at ss_cold against 0.78 V at the operating point), and the loop output followed cl between VDDS and 0.9 V of forward bias. The DC figures of bias_level come from an operating point, so they never showed it. The second stage (XPO into R1 and R2) has a gain of only about two, so the Miller capacitor gives little pole splitting and its right-half-plane zero, near 16 MHz, sits at the crossover. Four times the Miller capacitor gave -4 degrees, 1.8 pF from x to VSS -12 degrees, and 1.8 pF from po to VDD +7 degrees. A resistor in series with the Miller capacitor (XRZ, res_high_po W 0.35 L 120, about twice 1/gm of XPO) gives 70 degrees at 17.5 MHz at ss_cold and 63 degrees at 6.8 MHz at tt (L 80 gave 66 and 48 degrees). At ff_hot the clamp carries almost no current and the loop has no gain above 0 dB. In transient the clamp now settles within about 100 ns of EN at ss_cold and tt (scratch runs in /work/runs/bias/s2, folders ac_*, al_* and m_al_*). The resistor changes no operating point, so the clamp's spread rows stand.

Start-up node released by the reference's current
-------------------------------------------------

During the supply ramp with EN high, XMS2 held su at the rail, and at ss_cold the kick then held itself: XMK1 pins ng at su less a threshold, about 0.6 V, where XMS3 (gate on ng) conducts too little to pull su down, while XMK2 holds pg at the same 0.6 V. The reference stayed in that state for the whole 300 ns of a scratch run, the hold on the loop output and the wells was never released, and the holds fought the loop and the well stage (/work/runs/bias/s2/ramp_ss). A full-swing su from EN deadlocks the same way after an EN edge. su is now the NOR of EN's complement and a trip node sdx, which a copy of the reference's PMOS current (XMS3, gate pg) raises against a 600 um res_high_po. The kick drives pg down, so it trips the copy as soon as the mirrors conduct, and the reference then reaches its operating point from above, where no other stable state lies. su falls 6.5, 3.5 and 2 ns after EN at ss_cold, tt and ff_hot, and before the supply reaches its level on the ramp (scratch runs k1_ss, k1_tt, k1_ff, k1_ramp).

Start-up presets that were not kept
-----------------------------------

With the start-up node and the clamp loop mended, the loop output still passes 0.94 V of forward bias for about 20 ns after the hold releases at ss_cold, because x is still below e2 at the release and the OTA drives po 0.3 V below its level, so cl overshoots to 1.03 V. These presets were tried in scratch runs at ss_cold (/work/runs/bias/s2, folders e*, f*, g*, h*, n* and p*) and undone:

- Charging e1 and e2 from VDD while su is high puts them at their level 3 ns after EN, but they overshoot by 50 mV and relax after su falls, so the OTA sees x low at the release all the same.
- Holding x at e2 through a transmission gate while su (or su and its delayed copy) is high leaves x 0.1 to 0.2 V short, because po's preset step pulls x through the Miller capacitor, and the same overshoot follows.
- Tying po to pg loads the reference's gate with po's 0.5 pF and slows the reference, and without that tie po floats above VDD through the Miller capacitor as x rises.
- Three times the OTA's tail current leaves only 49 degrees of margin at ss_cold (AC), so it was not run in transient with the resistor in place.
- Releasing the hold only when the delayed copy of su falls, 6 ns later, leaves the overshoot where it was, 28 to 45 ns after EN.
- With e1 and e2 charged while su is high, x held at e2 by a 32 um switch and po held at pg until the delayed copy of su falls, x, e2, po and cl all stand within 25 mV of their levels 16 ns after EN. x then falls 0.1 V within 2 ns of the release all the same. The node between the Miller capacitor and XRZ sits at -0.5 to -0.7 V, because po falls from VDD to pg after EN, and through XRZ it pulls x down once the switch opens. The OTA's mirror node od also starts near 1.5 V against 0.64 V, and its 0.55 pF of gate charges at half the tail current, about 80 ns. Holding that Miller node at x and od at pg as well lengthened the kick to 12 ns, because the extra charge loads pg, and set the clamp swinging again for 100 ns (scratch runs q1 to q7).

A clamp that is at its level when the hold releases needs x, po, the Miller node and the mirror node od preset together, from sources that do not load pg, with e2 already settled. This is open.

Bias benches after the second round
-----------------------------------

With the trip from the PMOS side and the series resistor, bias_startup gives the figures below (commit 68562d0, /work/runs/bias/bstart_r2_tt, bstart_r2_ss_cold and bstart_r2_ff_hot, no mismatch). The wells and the loop output now agree after the supply ramp at ss_cold (0.361 and 0.365 V of forward bias, against 0.57 and 0.07 V before).

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop settled after EN (ns)
     - After the ramp (ns)
     - Wells, loop output at rest (V)
     - Release error, EN and ramp (mV)
     - Forward bias 20 to 30 ns after EN (V)
   * - tt
     - 91.7
     - 119.5
     - 0.093, 0.096
     - 1.1, 42.3
     - 0.329
   * - ss_cold
     - 162.3
     - 125.9
     - 0.362, 0.365
     - 0.5, 1.3
     - 0.922
   * - ff_hot
     - 11.5
     - before the rail
     - 0.001, 0.000
     - 0.3, 0.4
     - 0.000

Two faults remain. The loop output passes 0.92 V of forward bias 20 to 30 ns after EN at ss_cold (see "Start-up presets that were not kept"), so start_level_v reads that overshoot and not the clamp. After the supply ramp at tt the clamp's x comes down to e2 only through R1 and R2, because XPO can only source, so cl sits 0.14 V low until about 150 ns, the loop output settles at 169 ns and the bypass opens at 191 ns, before the wells have followed (release_error_ramp_mv 42.3). A faster discharge of x, or a release timer that starts from the clamp's settling, would mend it. This is open.

The step through the real header (bias_header, same commit) gives 4.78 mV for the 5 mV step at tt with 0.5 % overshoot, 0.07 mV left over the last 30 ns and 72 degrees from the overshoot. At ss_cold and ff_hot the loop rests on its clamp and at VDD, and the step moves the loop output by 0.010 mV and 0.000 mV with no ringing (0.0006 mV left). The bias draws 0.416, 0.530 and 0.487 mW at tt, ss_cold and ff_hot while the core runs. bias_loop at tt gives 86.9 degrees at 46.8 MHz and 10.6 nV per root Hz on the filtered level (/work/runs/bias/loop_r2_tt). The two copies of bias_header share the tanks' noise through current-controlled sources, because a noise voltage fed to both through transconductances failed to converge at the EN edge at ss_cold.

bias_startup now leaves out the output buffers, whose rail-to-rail edges set most of its time steps, and took 287 to 321 s a corner against 536 s before (wall time with other runs on the machine). bias_header took 144 to 206 s a corner.

startup at ss_cold over two samples (/work/runs/bias/startup_r2_ss_cold) gives t90 of 98.9 and 160.05 ns (the second never settles within the run), growth_per_ns of 1.19 to 1.25, q_release_ns of 45.4 ns against 67.9 to 69.0 ns before the change (/work/runs/bias/startup2_ss_cold), and a least lag of -179.1 to -176.3 degrees, so core Q still passes through antiphase after its release in both samples. The core's own release changes are not in this branch.

The new devices reorder the kit's mismatch draws, although the operating point without mismatch is the same to seven digits (cl 0.7782 V, po 0.8032 V at ss_cold). bias_level at ss_cold then gives a clamp sigma of 0.0362 V over 20 samples and 0.0306 V over 40 samples (limit 0.04), 0.0086 and 0.0075 V at 85 C (limit 0.017), and a forward bias at ss, 85 C of 0.036 and 0.033 V at +3 sigma (/work/runs/bias/level_r2_ss_cold, level_r2_ss_cold_40). The 0.0213 V of the first round was a favourable draw of 20, so the cold clamp has less margin than it seemed.

The restart bench at ss_cold gives t90 of 80.2 ns after a 100 ns EN low (71.6 ns before) with a least lag of -173.0 degrees (/work/runs/bias/restart_r2_ss_cold), and function at tt gives 90.30, 90.17 and 90.64 degrees at 27, 85 and -40 C, 18.01 mW and a well drift of 0.33 to 0.52 mV in the window (/work/runs/bias/function_r2_tt).


Well kick at the header edge
----------------------------

The well lift of the previous note came from the header edge itself. VWELL sits at VDD with EN low, and when the headers close, the switched rails step from about 0.4 V (0.8 V without mismatch, 1.1 V at ff, -40 C) to VDD and the tank common modes from 0 to about 0.6 V in under 1 ns. Through the PMOS junctions and the 820 fF coupling MIMs that charge reached the wells faster than the 5 kOhm feeds could return it, and the feeds passed it on to VWELL, which the bias cannot sink at that moment.

Each well now has a pfet_01v8 switch (W 20) to its own core's switched rail, driven by a new ctrl output, WELL_HOLDB. It is low from EN until HOLD falls, about 4.5 ns after EN at ff, -40 C, 1.98 V and 9.5 ns at ss_cold, so the charge goes to the header and the rail instead of the wells. Because the rails and the wells then start from the same level, VWELL is not disturbed while the holds are on. In scratch runs of the start-up deck without mismatch (/work/runs/core/hold_nom at ss_cold and hold_ffcold at ff, -40 C, 1.98 V) the wells peak 34 mV above VDD at ss_cold, against 0.45 V before, and the 1 ns means of the wells stay within 55 mV of VWELL at ff, -40 C, against 0.8 V. VWELL stays within 11 mV of VDD at ss_cold and 19 mV at ff, -40 C, against 1.73 V before. Letting go of the holds moves the wells by 17 mV.

The wells still start from VDD, so the start level is reached only as fast as the bias pulls VWELL down. With the bias of this circuit that happens about 45 ns after EN at ss_cold, so core I's late start and the samples that never start are now the bias's start level alone (startup at ss_cold, /work/runs/core/startup_wh10).

Edges in ctrl above the rating
------------------------------

At ff, -40 C, 1.98 V the stress bench reads 2.221 V on ctrl (/work/runs/core/stress1_ffcold), and a scratch rerun of that deck with the raw file kept lists about 35 ctrl devices between 1.98 and 2.09 V. The worst is the detector bias switch XBSW (2.221 V from drain to source 0.5 ns after EN), because BTOP floats behind 50 kOhm while the switch is off, so the falling RST edge pulls it 0.24 V below ground through the switch's gate overlap before the switch conducts. Next come the release chain (XHQ1P 2.087 V, XLAP2 2.068 V, XHQ3N 2.049 V) when the latch flips. RELB falls while REL is held by no device, so REL dips to -0.11 V. Every other gate output of ctrl overshoots its rail by 20 to 55 mV on its input's edge through the gate-drain overlap, for example RST at 2.033 V and HOLD at 2.031 V. The new well holds read 2.05 V while held at ff, -40 C, because core I already runs then and the held well follows its swing. The core's tank switches stay the worst core devices (2.094 V). This is open.

BTOP and REL below ground
-------------------------

Two of the ctrl overshoots of the previous note had a cause of their own. BTOP floated while XBSW was off, so RST's fall kicked it 0.22 V below VSS through XBSW's gate overlap (2.199 V from drain to source at ff, -40 C, 1.98 V on the merged circuit, /work/runs/core/ox3_base). A 0.42 um NMOS on RST now holds BTOP at VSS while EN is low, and 32 fF of MIM on BTOP takes up the kick. BTOP now dips 22 mV and XBSW reads 2.053 V, which is RST's own overshoot (ox3_fix). The detector bias reaches 90 % of its level 58 ps later.

When the latch flipped, RELB fell while no device held REL low, and the tank hold driver's gate overlap pulled REL to -0.11 V (XHQ1P 2.084 V, XLAP2 2.066 V). 18 fF of MIM on REL and on RELB keep REL within 36 mV of VSS. XHQ1P now reads 2.014 V and XLAP2 2.049 V, the latter from LA1, the floating node inside the pull-up stack, which SET's rising edge lifts to 2.05 V. Core Q is released 0.19 ns later at ff, -40 C (ENB_Q crosses half VDD at 6.89 ns against 6.70 ns).

Swapping XLAP1 and XLAP2, so that the SET device sits at the output, left LA1 floating when REL rose instead and lifted it to 2.136 V (/work/runs/core/ox3_v2). The swap was undone.

The scratch decks are the stress bench's deck at ff, -40 C, 1.98 V with the raw file kept and read by the oxide measure, and they are built by /work/runs/core/tools/mkox.py.

Edges left above the rating
---------------------------

With the two faults above mended, ctrl reads 2.055 V at ff, -40 C, 1.98 V (ox3_fix). What is left is the overshoot of a CMOS gate's output past its rail through the gate-drain overlap, when its input edge is faster than the output can follow. The table lists each group, the worst device and what slowing that edge would cost.

Loop output above VDD at the header edge
----------------------------------------

The stress bench read 2.31 V across the gate and drain of the loop output's hold (XMWU) at ff_hot, at EN's edge. With EN low the switched rail sits near 0.75 V while the hold keeps VLOOP at VDD, so XCL holds about 1.2 V. When the header closes, the rail rises in about 0.2 ns and XCL lifts VLOOP to 2.32 V before the 1 um hold can pull it back (scratch run at ff_hot, /work/runs/bias/s3/edge_base_ff). Wider holds to VDD left 2.03, 2.00 and 1.99 V at W 8, 16 and 24 um (edge_w8_ff, edge_w16_ff, edge_w24_ff). A hold to VDD with its gate at 0 V already carries exactly VDD from gate to drain, so at 1.98 V any overshoot at all crosses the limit. The hold now ties VLOOP to the switched rail instead, so XCL carries no charge before the edge and VLOOP rises with the rail. VLOOP then peaks at 1.984 V, 3 ns after EN, where the rail itself rings 2 to 4 mV above VDD (edge_ws_ff). The hold still gives zero forward bias on the replica while EN is low, the rail is down or the reference is not running.

The stress bench on this change (/work/runs/bias/r3/stress_ff_hot and stress_tt) no longer names XMWU. The bias still reads 2.263 V at ff_hot and 2.112 V at tt, now from the well stage (XMW1, drain to source), 3.3 and 5.0 ns after EN. VWELL is lifted 0.28 to 0.31 V above VDD by the core's wells, which push current into it through their 5 kOhm feeds. A scratch run with the core's well hold from its own branch (its ctrl and qvco_core, /work/runs/bias/s3/edge_tie_ff) brings VWELL's peak at ff_hot down to 2.022 V, still 42 mV over the limit, 3.7 ns after EN. A cascode over the eight well-stage devices (XMWC, gate on VDD) was tried in a scratch run and read its own source node at 3.8 V after 7 ns (edge_cas_ff, edge_cas2_ff). That reading was not traced, so the cascode was not kept. This is open.

Clamp presets of the third round
--------------------------------

The clamp's OTA starts far from its operating point. With EN low, po is at VDD, x and the Miller node are at 0 V and the mirror node od floats near VDD less a threshold. After EN, x has to rise to e2 through XPO while the Miller capacitor slews, and od only comes down once x passes e2. The OTA then holds po low for too long, and cl overshoots. The runs below are scratch runs of one product copy without buffers, 100 ns from EN at 5 ns, in /work/runs/bias/s3 (folder named after each variant). None was kept.

- po, x and the Miller node tied together while su is high (v1), or until the delayed start-up flag falls (v2). su is high for only about 4 ns after the reference kicks, and the delayed flag never rises in that time. x still sat 0.1 V under e2 at the release, and the loop output passed 0.94 V of forward bias.
- A preset window of its own (pr, charged while su is high, about 8 ns longer), with XPO diode-connected into R1 and R2 and the OTA's tail replaced by two fixed half-tail sinks (v3 to v6). x settled 60 to 110 mV under e2, because od had not come down and the sinks did not balance the load mirror. The overshoot stayed at 0.90 to 0.94 V.
- x also tied to e2 by a switch (v7 to v9). When the OTA's tail was cut during the preset, its source node stepped at the release and dropped x by 0.15 V through XOB's gate. With the tail running, x, po and the Miller node stood within 10 mV of their levels at the release (W 16 switches), but the switches' charge dropped x by 60 mV as they opened.
- Half-size dummy switches on every switched node (v12, v13) removed most of that charge. At ss_cold the loop output then peaked at 0.50 V of forward bias, against 0.94 V, and came back to 0.2 V before settling at 0.40 V near 80 ns. At tt and ff_hot the same preset put 0.8 and 0.5 V of forward bias on the loop output while the preset was on (v13_tt, v13_ff). XPO as a diode carries the current that makes po equal x, and that matches the operating point only at ss_cold. The operating point is po 0.80 V against x 0.82 V at ss_cold, po 1.23 V against x 0.70 V at tt, and po near VDD at ff_hot (operating point of the bias alone, ac_base_ss and ac_base_tt).
- The switches driven straight from the slow window node (v10) opened over too long a time and left x 0.1 V low.
- po preset from a separate weak diode (v14) could not pull po's 0.5 pF down in time, so po stayed near 1.5 V at ss_cold and the OTA overshot 50 ns after EN instead.
- The committed po preset from the reference's gate kept, with x tied to e2 and the Miller node to x (v15). The Miller capacitor then tied e2's rise to the reference's gate, and su fell 15 ns after EN instead of 6.5 ns.
- A pull-down on od while su is high (v16) brought od only to 1.1 V before su fell, which changed nothing.
- A cascode in each input branch with the Miller capacitor on the cascode's source (Ahuja compensation, ah) removes the Miller node, but od then starts with its cascode off and comes down only 30 ns after EN. x overshot to 1.17 V at ss_cold.

A clamp that is at its level when the hold releases needs po near its own operating point, which lies between 0.8 V and VDD across the corners and is known only to the closed loop, and the Miller capacitor charged to po less x. A preset cannot supply that from the nodes that run 6 ns after EN (the reference's gates, e1 and e2) without loading the reference's gate. The next step is a clamp amplifier whose output node moves little between corners, for example a single stage into a diode that takes the place of XPO's gate drive, or a clamp current formed without an amplifier once the ratio is set. The spread rows must then be run again. This is open.

Follower of the well-stage gate
-------------------------------

The wells arrive late at ss_cold in part because the well stage's gate (gw, about 5 pF with the bypassed filter) rises only 0.1 V per ns once it passes 1 V. Three times the native follower (W 48 um) moved gw by only 0.09 V at the same time (f48_ss against wt_ss), because the follower's source sits above 1 V and the 3.3 V native device's body effect takes most of its gate drive. The boost was not kept. The gate needs a driver whose threshold does not rise with gw, or a boost that a comparison of the wells with the loop output ends. This is open.

Bias benches after the third round
----------------------------------

With the hold on the switched rail (the only change of the round), the benches give the figures below. The runs are in /work/runs/bias/r3, with no mismatch unless a sample count is given.

.. list-table::
   :header-rows: 1

   * - Edge
     - Worst devices (V)
     - Cost of a slower edge
   * - EN2 into RST, HI1 and WHN, 0.1 ns after EN
     - XWH1N 2.055, XE3N 2.054, XBHN and XZBL 2.054, XHI1N and XHI2N 2.054, XBSW 2.053, XWHNA 2.032
     - The EN2 driver at half width gave 2.045 V and raised EN2's own overshoot from 2.018 to 2.024 V (ox3_v2), so it was not kept. A slower EN2 also delays the header and the well holds alike.
   * - Release latch and tank hold driver, 6.3 to 6.9 ns
     - XLAP2 2.049 (LA1), XHQ3N 2.045 (ENB_Q), XHQ1P 2.014, XT1N and XT2N 2.001
     - Each slower stage delays core Q's release, which sets the least lag of the start-up and restart rows.
   * - ENB_Q at the header edge, 2.46 ns
     - XHQ3P 2.034
     - The tank hold switch's overlap lifts ENB_Q when the tank common mode steps. A larger driver or a MIM on ENB_Q slows the release edge as above.
   * - DLY at the reference's start, 3.9 ns
     - XHDN and XHDP 2.031, XDCH 2.029, XBLN and XBLP 2.029
     - PB's fall pulls the floating DLY to -0.05 V through XDCH's overlap. More capacitance on DLY lengthens HOLD, which sets the well holds and the release.
   * - Detector gates before VB settles, 3.9 to 4.1 ns
     - XFIP 2.026, XFIN 2.025
     - The tank's first cycles reach GIP and GIN while VB is still rising. A faster VB needs more current in the 50 kOhm divider.
   * - WELL_HOLDB and the header gate
     - XWH2N 2.019, XHI3P 2.013
     - The header and hold edges set the tank common-mode step that the well holds were sized for.
   * - EN buffer
     - XE1N, XE2N and XE2P 2.018
     - The stress bench's own 100 ps EN edge.

Only the edges in the first row could be slowed without touching a timed path, and that gave 9 mV, so none was slowed. Every one of them is within 75 mV of the rating and lasts less than 0.1 ns. The stress bench at ff, -40 C now reads 2.055 V on ctrl, 2.094 V on the core's tank switches, 2.088 V on the buffers and 2.407 V on the bias (/work/runs/core/stress3_ffcold).

Coupling rows with the well holds
---------------------------------

Each well hold switch adds about 10 fF of junction to its well while it is off. The coupling and wrong_sense benches were rerun on commit b2d72ee (no mismatch), and every row holds.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Net phase (deg)
     - Well swing (V)
     - Run
   * - coupling, ss_cold
     - 101.9 to 115.4
     - 0.125
     - /work/runs/core/coupling4_ss_cold
   * - coupling, ss at 85 C
     - 122.9 to 150.5
     - 0.112
     - coupling4_ss_cold
   * - coupling, tt
     - 92.1 to 123.6
     - 0.150
     - coupling4_tt
   * - coupling, ff_hot
     - 63.6 to 116.3
     - 0.201
     - coupling4_ff_hot
   * - coupling, ff at -40 C
     - 35.2 to 53.0
     - 0.256
     - coupling4_ff_hot

Before the holds the same benches gave 58.8 deg and 0.210 V at ff_hot and 33.1 deg at ff, -40 C (/work/runs/core/coupling3_ff_hot), so the junctions add lag and take swing. wrong_sense gives 89.70 to 89.95 deg at tt and 89.64 to 89.87 deg at ff_hot (wrong_sense4_tt, wrong_sense4_ff_hot).

   * - Bench, corner
     - Figures
   * - bias_startup, ss_cold
     - settled 162.2 ns after EN and 125.8 ns after the ramp, start level 0.922 V, wells and loop output at rest 0.362 and 0.365 V, release error 0.58 and 1.12 mV (bstart_ss_cold)
   * - bias_startup, tt
     - settled 92.9 ns after EN and 118.7 ns after the ramp, start level 0.331 V, at rest 0.093 and 0.096 V, release error 1.03 and 42.1 mV (bstart_tt)
   * - stress, ff_hot
     - 2.263 V in the bias (XMW1, VWELL above VDD), 2.176 V in ctrl, 2.088 V in the buffers, 2.070 V in qvco_core (stress_ff_hot)
   * - stress, tt
     - 2.112 V in the bias (XMW1), 1.992 V in ctrl, 1.906 V in the buffers (stress_tt)
   * - bias_level, ss_cold, 20 samples
     - clamp sigma 0.0276 V at -40 C and 0.0081 V at 85 C, forward bias at ss, 85 C of 0.036 V at +3 sigma (level_ss_cold). The second round's 0.0362 V at -40 C came from the same draws, and the cause of the change was not traced.
   * - startup, ss_cold, 2 samples
     - t90 64.0 and 71.2 ns, growth 0.98 and 1.00 per ns, least lag 52.8 and 57.8 degrees, core Q released at 51.3 ns (startup_ss_cold)

The start-up figures come from main's core with its tank hold, which keeps core Q out of antiphase after its release. Against the second round, the loop's settling, the start level and the release error after the ramp are unchanged to within 1.2 ns and 0.2 mV. The faults of the clamp's start (see "Clamp presets of the third round") and of the release after the ramp at tt stay open.

Start with every piece in
-------------------------

With the tank hold, the well hold, the junction-and-ratio clamp and the reference-released start-up node together, startup at ss_cold over 10 samples gave t90 of 60.0 to 66.5 ns, core I growth of 0.92 to 1.15 per ns, core Q released 46.7 to 49.6 ns after EN and a least lag after the release of 50.5 to 60.4 degrees, and restart gave 69.6 ns with a least lag of 51.9 degrees (scratch run at c34bd75, before ctrl's edge fixes and the loop-output hold on the switched rail). The overshoot of the loop output to about 0.92 V of forward bias in the first 30 ns, listed as a fault of the bias's start, is what drives core I this fast. The whole sign-off run holds the same rows over the final netlist (README, Status).

Loop rise at ss, 85 C after the bias rounds
-------------------------------------------

The whole sign-off run at 6bf4183 found what the single-corner runs of the bias rounds had not covered. At ss, 85 C, 1.62 V the loop output rises from about zero to 0.46 V of forward bias 70 to 90 ns after EN and decays with about 40 ns, so the junction row reads 0.513 V (0.141 to 0.180 V before the bias rounds), the well level still moves 44 mV in the function window, and the phase-noise pilot settles on a point with steep well pushing (-100.99 dBc/Hz against -120.08 before). At ss_cold the wells sit 5.2 mV from the loop output in the phase-noise pilot, past its 5 mV guard, and move 10 mV in the function window, because the loop settles 162 ns after EN. The cause has not been traced past the bias's start (the clamp OTA's settling, bias_start_level); no fix has been tried yet.


Phase error at ss_cold
----------------------

Over 90 mismatch samples at ss_cold the phase error read +1.36 deg of mean and 1.82 deg of sigma, so mean plus 3 sigma was 6.83 deg against 6, while tt read 3.44 deg. The function bench itself printed 1.34 deg at ss_cold and 0.29 deg at tt with no mismatch (function at ss_cold, /work/runs/fn_ss0).

The nominal offset came from the bias. Its loop output and its eight-unit well stage hung from core I's switched rail only, and at ss_cold, where the wells sit about 0.37 V below the rail, they drew about 160 uA that core Q's header did not carry (header currents 2.341 and 2.179 mA). Core I's rail then sat about 1.4 mV lower, and the frequency pushing turned that into lag. On qvco_core with its inductors and DC wells at ss_cold, 190 uA drawn from core I's rail moved the tank lag by +1.72 deg, and from core Q's by -1.69 deg (/work/runs/sens/t0). The well stage now takes three units from core I's rail and five from core Q's, because core I's rail also carries the replica and the loop output. With no mismatch the function bench then reads -0.11 deg at ss_cold, with header currents of 2.253 and 2.268 mA (/work/runs/full/split_ss).

The spread was split by device group on the same qvco_core bench at ss_cold (code 8, VTUNE 0.9 V, wells 0.37 V forward), each device shifted by three of its own sigma from the kit's coefficients, one at a time, and the output lag read with the four buffers in place (/work/runs/sens/ss3 and ssb3):

=============================  =========================
Group                          Sigma of the lag, deg
=============================  =========================
core PMOS pairs (4 devices)    0.87
core NMOS pairs (4 devices)    0.80
buffers (4, mostly stage 2)    0.87
varactors                      0.39
band bank capacitors           0.24
coupling resistors             0.21
everything else                under 0.1 each
=============================  =========================

Together they give about 1.55 deg. A whole-circuit run with one core device shifted moved the lag as much as the qvco_core bench did (+1.10 against +1.25 deg for an NMOS, -1.23 against -1.24 deg for a PMOS, /work/runs/full/split_mn1 and split_mp1), so the whole circuit adds no sensitivity of its own. The core devices detune their core through its current: both devices of a pair move the lag alike. The spread is larger at ss_cold than at tt (1.07 deg for the core at tt, /work/runs/sens/tt3) because the coupling ratio is 0.046 there against 0.077. The detector front ends of ctrl add under 0.01 deg (/work/runs/sens/ctl).

The phase-error record (make phase-error-settled, 90 samples at ss_cold read where the wells have settled) was first run on both circuits with the window moved to 210 ns by hand. Every added device reorders the kit's mismatch draws, so the two runs drew differently: the landed circuit read 1.11 deg of mean and 1.53 deg of sigma over its first 67 samples, 5.70 deg in all (/work/runs/record_before, stopped there), and the split circuit read -0.17 deg of mean and 2.11 deg of sigma over samples 1 to 30, 6.49 deg. With one dummy device added to the landed circuit so that its draws match the split circuit's, samples 5 and 14 read 1.47 and 1.45 deg higher than on the split circuit (/work/runs/bd), so the split removes the offset sample by sample and leaves the spread as it was. A linear model that multiplies each core, varactor and buffer device's drawn threshold shift by its measured sensitivity follows the split circuit's samples with a correlation of 0.94 (31 samples, residual 0.70 deg sigma), and on these draws puts 1.57 deg sigma in the core pairs, 1.08 deg in the buffers and 0.36 deg in the varactors (/work/runs/mm). The recorded run at 4d27bd4, with the bench's own window at 1.62 V (doc/records/phase_error_settled.md), reads -0.07 deg of mean and 1.83 deg of sigma over 90 samples, 5.56 deg, and its three draws of 30 read 6.39 (samples 1 to 30, the sign-off's own), 5.86 and 4.87 deg; the wells move at most 1.60 mV in any sample's window.

Two further attempts were not kept. Twice the width in the buffers' first three stages left the buffer share unchanged in the whole bench (0.42 against 0.43 deg a buffer, /work/runs/sens/b1sys), although a buffer driven alone from a sine gained 18 %. The core NMOS at twice the area (W 25.2, L 0.21, and W 23.7 at the same current) took the core's share down by 20 % and the frequency by 1 %, but core I then grows from EN before the wells are forward biased, at 0.32 and 0.28 per ns against the 0.35 of startup_growth (startup at ss_cold, /work/runs/n2_startup and n2b_startup). A tighter solver tolerance (reltol 1e-4) moved the function bench's lag by at most 0.08 deg over three runs at ss_cold (/work/runs/rt12), so the bench keeps the default.
