"""Coupling bench: the coupled cores recorded, and the record replayed into one PMOS pair"""

import os
import sys

import numpy as np

from benches import coupling, spice, waveform

# band ends: highest frequency and swing, and lowest frequency
POINTS = ((0, 0.3), (15, 1.5))

RECORD_STOP = 36e-9
RECORD_STEP = 4e-12
SETTLED = 24e-9
REPLAY_CYCLES = 8
REPLAY_STEP = 1e-12

# capacitance added to each node of tank I for the lock figures, about 6 % of the lock range at tt
DETUNE = 2e-15

SENSE_STOP = 150e-9
SENSE_START = 2e-9
SENSE_WINDOW = 5e-9
SENSE_STEP = 4e-12

# DC forward bias of the wells (VDDS less VWELL) by process
# The wells come from a DC source at the level that the bias holds at each corner, with the 85 C
# clamp, so that this bench does not follow the bias block's own settling and noise.
FORWARD = {"tt": 0.10, "ss": 0.30, "ff": 0.0, "sf": 0.10, "fs": 0.10}
FORWARD_HOT = 0.08
HEADER_DROP = 0.02

# differential tank inductance of ind_q10, for the tank Q and the cross-check of the detune
INDUCTANCE = 6.2e-9

RECORD_NODES = ("ip", "in", "qp", "qn", "vdds_i", "vdds_q", "xc.ibp", "xc.ibn", "xc.qbp", "xc.qbn")
SENSE_NODES = ("ip", "in", "qp", "qn")

# qvco_core on its two inductors and the top level's route estimates, wells from a DC level through the
# bias's output resistance
CORE_DECK = """Barley-Quad coupled cores, code {code}, VTUNE {vtune} V, {leading} kicked first
{header}
{cells}
VSUP SUP 0 {{vdd}}
RSUP SUP VDD 0.1
VWL WELLS 0 {{vdd-{drop}}}
RWL WELLS VWELL 1k
VVT VTS 0 {vtune}
RVT VTS VTUNE 1k
VEN ENBS 0 0
REI ENBS ENB_I 1k
REQ ENBS ENB_Q 1k
{bits}
XC VDD 0 ENB_I ENB_Q VDD VWELL VTUNE D0 D1 D2 D3 IP IN QP QN VDDS_I VDDS_Q qvco_core
XLI IP IN ind_q10
XLQ QP QN ind_q10
CRIP IP 0 20f
CRIN IN 0 20f
CRQP QP 0 20f
CRQN QN 0 20f
{detune}
IKI IN IP PULSE(0 2m {kick_i} 20p 20p 80p 1)
IKQ QN QP PULSE(0 2m {kick_q} 20p 20p 80p 1)
.save {vectors}
.options klu
.control
tran {step} {stop} 0 {step}
set wr_singlescale
set wr_vecnames
wrdata record.txt {vectors}
.endc
.end
"""

# one core's pairs on the recorded rail and tank, one copy a well case
REPLAY_DECK = """Barley-Quad pair replay, core {core}
{header}
{cells}
{sources}
.save {vectors}
.options klu
.control
tran {step} {stop} 0 {step}
set wr_singlescale
set wr_vecnames
wrdata replay.txt {vectors}
.endc
.end
"""

# each core's nodes, and the tank nodes that drive its P-side and N-side wells
CORES = {
    "i": {"rail": "vdds_i", "p": "ip", "n": "in", "wells": ("xc.ibp", "xc.ibn"), "drive": ("qp", "qn")},
    "q": {"rail": "vdds_q", "p": "qp", "n": "qn", "wells": ("xc.qbp", "xc.qbn"), "drive": ("in", "ip")},
}


def forward_bias(process, temperature):
    level = FORWARD.get(process)
    if level is None:
        raise waveform.MeasureError(f"no well level for process {process!r}")
    if not np.isfinite(temperature):
        raise waveform.MeasureError("no temperature")
    return min(level, FORWARD_HOT) if temperature >= 85 else level


def core_deck(header, cells, code, vtune, drop, stop, step, leading, nodes, detune=0.0):
    """qvco_core on its inductors, the leading core kicked 100 ps (about a quarter period) first."""
    extra = f"CDIP IP 0 {detune:.4g}\nCDIN IN 0 {detune:.4g}" if detune > 0.0 else ""
    bits = "\n".join(f"VD{bit} DS{bit} 0 {{vdd*{(code >> bit) & 1}}}\nRD{bit} DS{bit} D{bit} 1k" for bit in range(4))
    kicks = ("0.2n", "0.3n") if leading == "I" else ("0.3n", "0.2n")
    return CORE_DECK.format(header=header, cells=cells, code=code, vtune=vtune, bits=bits, drop=f"{drop:.4f}",
                            stop=f"{stop:.4g}", step=f"{step:.4g}", leading=leading, kick_i=kicks[0], kick_q=kicks[1],
                            detune=extra, vectors=" ".join(f"v({node})" for node in nodes))


def tank_lag(waves, start, stop):
    """Lag of tank Q behind tank I over the whole cycles between start and stop, the frequency and I's swing."""
    time = waves["time"]
    tank_i = waveform.signal(waves, "ip") - waveform.signal(waves, "in")
    tank_q = waveform.signal(waves, "qp") - waveform.signal(waves, "qn")
    first, last, cycles = waveform.whole_cycles(time, tank_i, start, stop)
    phasor_i = waveform.fundamental(time, tank_i, first, last, cycles)
    lag = waveform.lag_deg(phasor_i, waveform.fundamental(time, tank_q, first, last, cycles))
    return lag, cycles / (last - first), abs(phasor_i)


def pwl_source(name, node, time, value):
    points = " ".join(f"{t:.4e} {v:.6f}" for t, v in zip(time, value))
    return f"{name} {node} 0 PWL({points})"


def replay_sources(waves, core, first, last, period):
    """PWL sources of the rail, tank and wells over the window, and one pair a case."""
    nodes = CORES[core]
    time = waves["time"]
    shift = period * coupling.SHIFT_DEG / 360.0

    def grid(name, delay=0.0):
        return coupling.resample(time, waveform.signal(waves, name), first - delay, last - delay, REPLAY_STEP)

    lines = []
    for label, name in (("S", nodes["rail"]), ("P", nodes["p"]), ("N", nodes["n"])):
        replay_time, value = grid(name)
        lines.append(pwl_source(f"V{label}", label, replay_time, value))
    for label, delay in (("", 0.0), ("E", -shift), ("L", shift)):
        for side, name in zip(("P", "N"), nodes["wells"]):
            lines.append(pwl_source(f"VW{side}{label}", f"W{side}{label}", replay_time, grid(name, delay)[1]))
    for side, name in zip(("P", "N"), nodes["wells"]):
        lines.append(f"VH{side} H{side} 0 {float(np.mean(grid(name)[1])):.6f}")

    wells = {"recorded": ("WP", "WN"), "held": ("HP", "HN"), "swapped": ("WN", "WP"),
             "early": ("WPE", "WNE"), "late": ("WPL", "WNL")}
    for case in coupling.CASES:
        well_p, well_n = wells[case]
        lines += [f"VA{case}P P P{case} 0", f"VA{case}N N N{case} 0",
                  f"X{case} S 0 P{case} N{case} {well_p} {well_n} lc_core"]
    vectors = " ".join(f"i(va{case}p) i(va{case}n)" for case in coupling.CASES) + " v(p) v(n) v(wp) v(wn)"
    return "\n".join(lines), vectors, float(replay_time[-1])


def replay_core(block, header, cells, waves, core):
    """Replay the last whole cycles of the record into one pair of core; its coupling figures."""
    nodes = CORES[core]
    time = waves["time"]
    own = waveform.signal(waves, nodes["p"]) - waveform.signal(waves, nodes["n"])
    # end a cycle early so that the early case stays inside the record
    first, last = coupling.replay_window(time, own, SETTLED, RECORD_STOP - 1e-9, REPLAY_CYCLES)
    sources, vectors, stop = replay_sources(waves, core, first, last, (last - first) / REPLAY_CYCLES)
    folder = os.path.join(block, f"replay_{core}")
    spice.run(folder, "replay", REPLAY_DECK.format(core=core.upper(), header=header, cells=cells, sources=sources,
                                                   vectors=vectors, step=f"{REPLAY_STEP:.4g}", stop=f"{stop:.4g}"))
    replay = waveform.read_wrdata(os.path.join(folder, "replay.txt"))
    replay_time = replay["time"]

    # turn the ammeter currents, drawn by the pair, into currents into the tank
    currents = {case: waveform.signal(replay, f"i(va{case}n)") - waveform.signal(replay, f"i(va{case}p)")
                for case in coupling.CASES}
    drive_time, drive = coupling.resample(time, waveform.signal(waves, nodes["drive"][0])
                                          - waveform.signal(waves, nodes["drive"][1]), first, last, REPLAY_STEP)
    drive = np.interp(replay_time, drive_time, drive)
    own_tank = waveform.signal(replay, "p") - waveform.signal(replay, "n")
    start, stop, cycles = waveform.whole_cycles(replay_time, own_tank, 0.0, replay_time[-1])

    figures = coupling.coupling_phase(replay_time, drive, waveform.signal(replay, "wp"), waveform.signal(replay, "wn"),
                                      currents, start, stop, cycles)
    swings = [coupling.well_swing(replay_time, waveform.signal(replay, name), start, stop, cycles)
              for name in ("wp", "wn")]
    figures["well_swing_v"] = max(swing[0] for swing in swings)
    figures["well_h1_v"] = max(swing[1] for swing in swings)
    figures["well_h2_v"] = max(swing[2] for swing in swings)
    feeding, amplitude = coupling.feeding_current(replay_time, own_tank, currents["recorded"], start, stop, cycles)
    figures["backgate_ratio"] = figures["selective_ua"] * 1e-6 / feeding
    figures["tank_q"] = coupling.tank_quality(amplitude, feeding, cycles / (stop - start), INDUCTANCE)
    print(f"  core {core.upper()}: net {figures['net_phase_deg']:.2f} deg (network lag "
          f"{figures['network_lag_deg']:.2f}, channel lead {figures['channel_lead_deg']:.2f}), shift "
          f"{figures['shift_phase_deg']:.2f} deg; selective {figures['selective_ua']:.0f} uA, shift "
          f"{figures['shift_ua']:.0f} uA, mode-common {figures['common_ua']:.0f} uA; well share "
          f"{figures['well_share']:.3f}, swing {figures['well_swing_v']:.4f} V below its mean "
          f"({figures['well_h1_v']:.4f} V at f, {figures['well_h2_v']:.4f} V at 2f); tank Q "
          f"{figures['tank_q']:.2f}, back-gate injection {figures['backgate_ratio']:.4f} of the feeding current",
          flush=True)
    return figures


def measure_point(folder, header, cells, code, vtune, drop):
    """Record one band point with I kicked first, replay each core's pair, and record it again with tank I detuned."""
    block = os.path.join(folder, f"record_{code}_{vtune}")
    spice.run(block, "record", core_deck(header, cells, code, vtune, drop, RECORD_STOP, RECORD_STEP, "I", RECORD_NODES))
    waves = waveform.read_wrdata(os.path.join(block, "record.txt"))
    time = waves["time"]

    # report the sense, swing and well level of the record
    iq, frequency, swing = tank_lag(waves, SETTLED, RECORD_STOP)
    after = time >= SETTLED
    rail = float(np.mean(waveform.signal(waves, "vdds_i")[after]))
    well = float(np.mean(waveform.signal(waves, "xc.ibp")[after]))
    print(f"code {code}, VTUNE {vtune} V: {frequency / 1e9:.4f} GHz, Q lags I {iq:.2f} deg, tank {swing:.3f} V, "
          f"rail {rail:.4f} V, well forward {rail - well:.4f} V", flush=True)
    figures = [replay_core(block, header, cells, waves, core) for core in CORES]

    # slow tank I and read the turn of the lag
    detuned_block = os.path.join(folder, f"detuned_{code}_{vtune}")
    spice.run(detuned_block, "record", core_deck(header, cells, code, vtune, drop, RECORD_STOP, RECORD_STEP, "I",
                                                 SENSE_NODES, detune=DETUNE))
    detuned = waveform.read_wrdata(os.path.join(detuned_block, "record.txt"))
    detuned_iq, detuned_frequency, _ = tank_lag(detuned, SETTLED, RECORD_STOP)
    half = 0.5 * (SETTLED + RECORD_STOP)
    drift = tank_lag(detuned, half, RECORD_STOP)[0] - tank_lag(detuned, SETTLED, half)[0]
    quality = float(np.mean([item["tank_q"] for item in figures]))
    net = float(np.mean([item["net_phase_deg"] for item in figures]))
    lock = coupling.lock_figures(iq, detuned_iq, frequency, detuned_frequency, net, quality)
    capacitance = 1.0 / ((2.0 * np.pi * frequency) ** 2 * INDUCTANCE)
    print(f"  tank I {DETUNE * 1e15:g} fF a node slower: Q lags I {detuned_iq:.3f} deg ({detuned_iq - iq:+.3f} deg, "
          f"{drift:+.3f} deg from the first half of the window to the second), {detuned_frequency / 1e9:.5f} GHz, "
          f"detune {lock['detune'] * 1e6:.0f} ppm ({DETUNE / (4.0 * capacitance) * 1e6:.0f} ppm from the inductance); "
          f"tau_lock {lock['tau_lock_s'] * 1e9:.2f} ns, lock range {lock['lock_range'] * 100:.2f} %, m {lock['ratio']:.4f} "
          f"at tank Q {quality:.2f} and net phase {net:.1f} deg", flush=True)
    for item in figures:
        item.update(lock)
    return iq, figures


def phase_bench(folder, header, cells, drop):
    figures = []
    senses = []
    for code, vtune in POINTS:
        iq, point = measure_point(folder, header, cells, code, vtune, drop)
        senses.append(iq)
        figures += point
    for item in figures:
        print(f"net_phase_deg = {item['net_phase_deg']:.4f}")
    print(f"shift_phase_deg = {min(item['shift_phase_deg'] for item in figures):.4f}")
    print(f"network_lag_deg = {min(item['network_lag_deg'] for item in figures):.4f}")
    print(f"channel_lead_deg = {max(item['channel_lead_deg'] for item in figures):.4f}")
    print(f"well_share = {min(item['well_share'] for item in figures):.4f}")
    print(f"well_swing_v = {max(item['well_swing_v'] for item in figures):.5f}")
    print(f"well_h1_v = {min(item['well_h1_v'] for item in figures):.5f}")
    print(f"well_h2_v = {max(item['well_h2_v'] for item in figures):.5f}")
    print(f"record_iq_deg = {min(senses):.4f}")
    print(f"coupling_ratio = {min(item['ratio'] for item in figures):.5f}")
    print(f"backgate_ratio = {min(item['backgate_ratio'] for item in figures):.5f}")
    print(f"tank_q = {min(item['tank_q'] for item in figures):.4f}")
    print(f"tau_lock_ns = {max(item['tau_lock_s'] for item in figures) * 1e9:.4f}")
    print(f"lock_range_pct = {min(item['lock_range'] for item in figures) * 100:.4f}")


def sense_bench(folder, header, cells, drop):
    """A start with Q kicked first; the I-Q lag window by window, and at the end of the run."""
    try:
        code = int(os.environ["SIGNOFF_CODE"])
        vtune = float(os.environ["SIGNOFF_VTUNE"])
    except KeyError as error:
        raise waveform.MeasureError(f"{error.args[0]} unset: the row must give code and vtune") from None
    block = os.path.join(folder, f"sense_{code}_{vtune}")
    spice.run(block, "sense", core_deck(header, cells, code, vtune, drop, SENSE_STOP, SENSE_STEP, "Q", SENSE_NODES))
    waves = waveform.read_wrdata(os.path.join(block, "record.txt"))
    starts = np.arange(SENSE_START, SENSE_STOP - SENSE_WINDOW / 2, SENSE_WINDOW)
    track = [tank_lag(waves, start, start + SENSE_WINDOW)[0] for start in starts]
    print(f"code {code}, VTUNE {vtune} V, Q kicked first; Q lags I by {SENSE_WINDOW * 1e9:g} ns window: "
          + " ".join(f"{lag:.1f}" for lag in track) + " deg", flush=True)
    print(f"start_iq_deg = {track[0]:.4f}")
    print(f"iq_deg = {track[-1]:.4f}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("phase", "sense"):
        print("usage: python3 -m benches.coupling_bench phase|sense", file=sys.stderr)
        return 2
    try:
        folder, header_path, netlist = spice.environment()
        header = spice.header_at(header_path)
        with open(netlist) as handle:
            cells = handle.read()
        process = os.environ.get("SIGNOFF_PROCESS", "")
        temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        drop = HEADER_DROP + forward_bias(process, temperature)
        print(f"{process} at {temperature:g} C: wells at VDD less {drop:.3f} V", flush=True)
        if argv[1] == "sense":
            sense_bench(folder, header, cells, drop)
        else:
            phase_bench(folder, header, cells, drop)
    except (spice.SpiceError, waveform.MeasureError, ValueError, OSError) as error:
        print(f"coupling bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
