"""Phase-noise bench of barley_quad"""

import math
import os
import re
import subprocess
import sys
import time

import numpy as np

from benches import circuit
from model import pnoise
from model.pnoise import EstimateError

PORTS = ["xdut.ip", "xdut.in", "xdut.qp", "xdut.qn",
         "xdut.xcore.iwp", "xdut.xcore.iwn", "xdut.xcore.qwp", "xdut.xcore.qwn"]
OBSERVE = [("xdut.ip", "xdut.in"), ("xdut.qp", "xdut.qn")]

# Each core is symmetric about its tank, so the minus side of every pair takes its ISF from the plus side.
MIRRORS = {"xdut.in": "xdut.ip", "xdut.qn": "xdut.qp", "xdut.xcore.iwn": "xdut.xcore.iwp", "xdut.xcore.qwn": "xdut.xcore.qwp"}
IMPULSE_PORTS = [port for port in PORTS if port not in MIRRORS]
OFFSET = 1e6
PHASES = 16
SPACING = 5e-9
PILOT = 160e-9
SETTLE = 20e-9
STEP = 6e-12
CHARGE_SHARE = 0.01
SENSE_OHM = 1e-3
SHORT_FARAD = 1.0

# The wells follow the loop output within the release error and the well-stage copy's offset; a well level
# frozen at the operating point sits about 11 mV away at tt.
WELL_GUARD = 5e-3

GROUPS = ["nmos_pairs", "pmos_pairs", "tank_loss", "well_network", "vwell", "switched_rails",
          "varactors", "band_bank", "buffers", "control", "core_other", "other"]
CELL_GROUPS = {"ind_q10": "tank_loss", "varactor": "varactors", "band_bank": "band_bank",
               "bias": "vwell", "lo_buffer": "buffers", "ctrl": "control"}


class BenchError(Exception):
    pass


# ngspice

def write_spiceinit(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset num_threads=1\n")


FAILURES = re.compile(r"(?im)^\s*(error\b.*|fatal.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*no such vector.*|.*cannot open.*|.*could not find.*)$")


def run_ngspice(deck, log, expect):
    """Run one deck in its own folder; raise BenchError if ngspice fails or leaves an expected file out."""
    folder = os.path.dirname(os.path.abspath(deck))
    for name in expect:
        path = os.path.join(folder, name)
        if os.path.exists(path):
            os.remove(path)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=stream, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as stream:
        text = stream.read()
    failed = FAILURES.search(text)
    if done.returncode != 0 or failed:
        reason = failed[1].strip() if failed else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {os.path.basename(deck)}: {reason}; see {log}")
    missing = [name for name in expect if not os.path.isfile(os.path.join(folder, name))]
    if missing:
        raise BenchError(f"ngspice wrote no {missing[0]} for {os.path.basename(deck)}; see {log}")
    return text


def number(value):
    return f"{value:.9e}"


# deck pieces

def impulse_sources(schedule, nodes):
    """One PWL current source a node, a triangle of the scheduled charge centred on each impulse time."""
    lines = []
    for index, node in enumerate(nodes):
        points = ["0 0"]
        for item in schedule.impulses:
            if item.node != node:
                continue
            half = 0.5 * schedule.width
            peak = 2.0 * item.charge / schedule.width
            points += [f"{number(item.time - half)} 0", f"{number(item.time)} {number(peak)}", f"{number(item.time + half)} 0"]
        if len(points) > 1:
            lines.append(f"IPULSE{index} 0 {node} PWL({' '.join(points)})")
    return lines


def port_shorts(ports):
    """AC shorts, sense resistors and impedance probes on the ports of the small-signal deck.

    Each port reaches ground through a capacitor and a noiseless sense resistor, whose voltage is the
    port's short-circuit current times SENSE_OHM. The capacitor keeps the operating point untouched; it is
    1 F so that a port with an inductor to ground still sees a short at the offset.
    """
    lines = []
    for index, port in enumerate(ports):
        lines += [f"CSHORT{index} {port} SENSE{index} {SHORT_FARAD:g}",
                  f"RSENSE{index} SENSE{index} 0 {SENSE_OHM:g} noisy=0",
                  f"IPROBE{index} 0 {port} DC 0 AC 0"]
    lines.append("VNOISEREF NOISEREF 0 DC 0 AC 1")
    return lines


def small_signal_control(ports, frequency, offset=OFFSET):
    """Control lines: the port impedances with the ports open, then the noise of every port and port pair."""
    # ngspice returns a single point for ac lin 2, so three points are taken
    lines = ["set filetype=binary", "* open the ports for their impedances"]
    lines += [f"alter rsense{index} = 1e12" for index in range(len(ports))]
    saved = " ".join(f"v({port})" for port in ports)
    for index in range(len(ports)):
        lines += [f"alter @iprobe{index}[acmag] = 1", f"ac lin 3 {number(4 * frequency)} {number(8 * frequency)}",
                  f"write impedance_{index}.raw {saved}", f"alter @iprobe{index}[acmag] = 0", "destroy all"]
    lines.append("* short the ports for their noise")
    lines += [f"alter rsense{index} = {SENSE_OHM:g}" for index in range(len(ports))]
    for label in pnoise.port_labels(len(ports)):
        output = "v(" + ",".join(f"sense{part}" for part in label.split("-")) + ")"
        for band, sweep in (("lf", f"lin 1 {number(offset)} {number(offset)}"),
                            ("hf", f"lin {pnoise.HARMONICS} {number(frequency)} {number(pnoise.HARMONICS * frequency)}")):
            lines += [f"noise {output} vnoiseref {sweep} 1", "setplot noise1",
                      f"write {os.path.basename(pnoise.spectra_file('.', label, band))} all", "destroy all"]
    return lines


def small_signal_files(ports):
    names = [f"impedance_{index}.raw" for index in range(len(ports))]
    for label in pnoise.port_labels(len(ports)):
        names += [os.path.basename(pnoise.spectra_file(".", label, band)) for band in ("lf", "hf")]
    return names


def read_capacitances(folder, ports, frequency):
    """Driving-point capacitance of each port from the impedance runs of the small-signal deck."""
    result = {}
    for index, port in enumerate(ports):
        plot = pnoise.read_plot(os.path.join(folder, f"impedance_{index}.raw"))
        found = plot.vector("frequency").real
        if found.size != 3 or np.any(np.abs(found - np.array([4, 6, 8]) * frequency) > 1e-6 * found):
            raise EstimateError(f"{plot.path}: impedance at {found} Hz, not at 4, 6 and 8 times {frequency:.6g} Hz")
        result[port] = pnoise.driving_point_capacitance(found, plot.vector(port))
    return result


def make_schedule(edges, period, ports, capacitance, peaks, first, spacing=SPACING, settle=SETTLE, share=CHARGE_SHARE):
    """Impulses at PHASES evenly spaced phases of each port, one about every spacing from first on.

    The phases follow the rising crossings (edges) of the settled pilot run, carried on at its period
    beyond its end.
    Every charge is positive and share of the port's qmax.
    """
    impulses = []
    for index in range(len(ports) * PHASES):
        port, phase = ports[index // PHASES], index % PHASES
        base = first + index * spacing
        later = edges[edges >= base]
        edge = later[0] if later.size else edges[-1] + math.ceil((base - edges[-1]) / period) * period
        impulses.append(pnoise.Impulse(port, float(edge + phase * period / PHASES), share * capacitance[port] * peaks[port]))
    return pnoise.Schedule(impulses, period / 32.0, spacing, first - settle, impulses[-1].time + spacing)


# source groups

def parse_cells(text):
    """Instances of every subcircuit in a netlist: {cell: {instance: cell or model or element letter}}."""
    text = re.sub(r"\n\+", " ", text)
    cells, current = {}, None
    for line in text.splitlines():
        line = re.sub(r"\s*=\s*", "=", line.split(";")[0]).strip()
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            current = words[1].lower()
            cells[current] = {}
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("."):
            if head.startswith("x"):
                names = [word for word in words[1:] if "=" not in word]
                if names:
                    cells[current][head] = names[-1].lower()
            else:
                cells[current][head] = head[0]
    return cells


def grouper(cells, top):
    """A function that names the source group of an ngspice noise device, from the cells and the top instances."""

    def group_of(device):
        words = device.lower().split(".")[1:]
        level, chain, model = top, [], ""
        for word in words:
            if word not in level:
                break
            model = level[word]
            if model not in cells:
                break
            chain.append(model)
            level = cells[model]
        for cell in reversed(chain):
            if cell == "lc_core":
                return "nmos_pairs" if "nfet" in model else "pmos_pairs"
            if cell in CELL_GROUPS:
                return CELL_GROUPS[cell]
            if cell == "qvco_core":
                if "pfet" in model:
                    return "switched_rails"
                if "res" in model:
                    return "well_network"
                return "core_other"
        return "other"

    return group_of


# barley_quad decks

def pins(copies=("xdut",)):
    """Supply, pins and loads of each copy, from sources that the copies share."""
    lines = ["* supply, pins and loads",
             "* Bench resistors are noiseless, so only the macro's own devices reach the estimate.",
             "* EN is high from the operating point on, so the bias starts from its DC point; its settling from",
             "* an enable edge is what the startup and bias_startup benches cover. The transient decks hold the",
             "* release timer at zero there, so the well filter is released as after an EN edge.",
             "VSUP SUP 0 {vdd}", "VEN ENS 0 DC {vdd}", "VB0 B0S 0 0", "VB1 B1S 0 0", "VB2 B2S 0 0",
             "VB3 B3S 0 {vdd}", "VVT VTS 0 0.9"]
    for copy in copies:
        tag = copy.upper()[1:]
        lines += [f"RSUP{tag} SUP VDD{tag} 0.1 noisy=0", f"REN{tag} ENS EN{tag} 1k noisy=0"]
        lines += [f"RB{bit}{tag} B{bit}S B{bit}{tag} 1k noisy=0" for bit in range(4)]
        lines += [f"RVT{tag} VTS VTUNE{tag} 1k noisy=0",
                  f"{copy.upper()} VDD{tag} 0 EN{tag} B0{tag} B1{tag} B2{tag} B3{tag} VTUNE{tag} "
                  f"IP_O{tag} QP_O{tag} IN_O{tag} QN_O{tag} barley_quad"]
        lines += [f"C{output}{tag} {output}_O{tag} 0 100f" for output in ("IP", "IN", "QP", "QN")]
    return "\n".join(lines) + "\n"


def includes(header, netlist, top):
    return f".include {header}\n.include {netlist}\n.include {top}\n"


def start_noise(copies):
    """Seeded start noise, one trrandom source a tank node that every copy of the circuit shares."""
    lines = ["* seeded start noise",
             "* 0.33 uA rms in 200 ps steps is the 4kT/Rp of a tank node; long steps keep the breakpoints few."]
    for node in ("ip", "in", "qp", "qn"):
        lines.append(f"VNOISE{node.upper()} NOISE{node.upper()} 0 DC 0 TRRANDOM(2 200p 37p 0.33 0)")
        lines += [f"GNOISE{node.upper()}{copy.upper()} {copy}.{node} 0 NOISE{node.upper()} 0 1u" for copy in copies]
    return lines


def transient_deck(title, paths, schedule, stop, raw, start=0.0):
    """Transient of the pilot (schedule None, XDUT alone) or of the pair (XDUT with impulses and an unperturbed XREF)."""
    copies = ["xdut"] if schedule is None else ["xdut", "xref"]
    lines = [f"Barley-Quad phase-noise transient, {title}", includes(*paths), pins(copies)]
    lines += start_noise(copies)
    lines += ["* well filter bypassed at the start"] + circuit.release_hold(copies)
    saved = [f"v({node})" for node in PORTS + ["xdut.vwell", "xdut.vloop"]]
    if schedule is not None:
        lines += ["* charge impulses into XDUT only"] + impulse_sources(schedule, IMPULSE_PORTS)
        saved += [f"v({node.replace('xdut.', 'xref.', 1)})" for node in PORTS + ["xdut.vwell"]]
    saved = " ".join(saved)
    lines += [f".save {saved}", ".options klu", ".control", "set filetype=binary",
              f"tran {number(STEP)} {number(stop)} {number(start)} {number(STEP)}",
              f"write {raw} {saved}", ".endc", ".end", ""]
    return "\n".join(lines)


def small_signal_deck(paths, frequency):
    """Impedances and noise spectra at the DC operating point.

    That point has EN held high, code 8 and VTUNE at 0.9 V: the bias runs and the cores sit at their balanced
    rest state, the unstable point that the oscillation grows from. ngspice has no other small-signal point to
    offer, so every spectrum of the estimate comes from here and not from the oscillating state. KLU is kept
    out because it breaks .noise.
    """
    lines = ["Barley-Quad phase-noise small-signal deck", includes(*paths), pins(),
             "* port shorts and probes"] + port_shorts(PORTS)
    lines += [".options sparse", ".control", "set filetype=binary", "op", "write operating.raw v(xdut.vwell)", "destroy all"]
    lines += small_signal_control(PORTS, frequency) + [".endc", ".end", ""]
    return "\n".join(lines)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{missing[0]} is not set; run this through signoff")
    folder, header, netlist = (os.path.abspath(os.environ[name]) for name in names[:3])
    top = os.path.abspath(os.path.join("spice", "barley_quad.spice"))
    for path in (header, netlist, top):
        if not os.path.isfile(path):
            raise BenchError(f"there is no file {path}")
    return folder, (header, netlist, top)


def main():
    started = time.time()
    try:
        folder, paths = environment()
        write_spiceinit(folder)
        corner = os.environ["SIGNOFF_CORNER"]
        print(f"pnoise at {corner}: pilot run", flush=True)

        # run the pilot and find where it settled
        with open(os.path.join(folder, "pilot.sp"), "w") as handle:
            handle.write(transient_deck("pilot", paths, None, PILOT, "pilot.raw"))
        run_ngspice(os.path.join(folder, "pilot.sp"), os.path.join(folder, "pilot.log"), ["pilot.raw"])
        pilot = pnoise.read_waveforms(os.path.join(folder, "pilot.raw"), PORTS + ["xdut.vwell", "xdut.vloop"])
        observed = {f"{plus} - {minus}": pilot[plus] - pilot[minus] for plus, minus in OBSERVE}
        settled, cause = pnoise.settle_time(pilot["time"], observed, {"VWELL": pilot["xdut.vwell"]}, PILOT)
        first = 10e-9 * math.ceil((settled + 10e-9) / 10e-9)
        if first > PILOT - SETTLE:
            raise EstimateError(f"the circuit settles only at {settled * 1e9:.0f} ns ({cause}), too late for the {PILOT * 1e9:.0f} ns pilot run")
        period, found = pnoise.check_settled(pilot["time"], observed, first - SETTLE, PILOT)
        steady = pilot["time"] >= first - SETTLE
        offset = float(np.mean(pilot["xdut.vwell"][steady] - pilot["xdut.vloop"][steady]))
        if abs(offset) > WELL_GUARD:
            raise EstimateError(f"the wells sit {offset * 1e3:+.1f} mV from the loop output in the pilot run, so the well "
                                f"level is not the loop's own")
        print(f"pnoise: wells {offset * 1e3:+.2f} mV from the loop output", flush=True)
        lag = pnoise.quadrature_lag(pilot["time"], *observed.values(), first - SETTLE, PILOT)
        if not 60 <= lag <= 120:
            raise EstimateError(f"Q lags I by {lag:.0f} deg, so the cores did not lock in the I-leading mode")
        frequency = 1.0 / period
        print(f"pnoise: settled at {settled * 1e9:.0f} ns ({cause or 'all'} last), {frequency / 1e9:.5f} GHz, "
              f"after {(time.time() - started) / 60:.1f} min; small-signal runs", flush=True)

        # take impedances and spectra at the DC operating point
        with open(os.path.join(folder, "small_signal.sp"), "w") as handle:
            handle.write(small_signal_deck(paths, frequency))
        run_ngspice(os.path.join(folder, "small_signal.sp"), os.path.join(folder, "small_signal.log"),
                    ["operating.raw"] + small_signal_files(PORTS))
        operating = float(pnoise.read_plot(os.path.join(folder, "operating.raw")).vector("xdut.vwell").real[0])
        running = float(pilot["xdut.vwell"][pilot["time"] >= first - SETTLE].mean())
        if abs(operating - running) > 0.05:
            raise EstimateError(f"VWELL is {operating:.3f} V at the operating point of the noise runs but {running:.3f} V in oscillation")
        capacitance = read_capacitances(folder, PORTS, frequency)
        spectra = pnoise.read_spectra(folder, PORTS, OFFSET, frequency, SENSE_OHM)

        # run the pair, impulses into XDUT and XREF left alone
        edges = next(iter(found.values())).edges
        peaks = {port: pnoise.peak_voltage(pilot["time"], pilot[port], edges) for port in PORTS}
        schedule = make_schedule(edges, period, IMPULSE_PORTS, capacitance, peaks, first)
        schedule.write(os.path.join(folder, "schedule.json"))
        print(f"pnoise: {len(schedule.impulses)} impulses up to {schedule.end * 1e9:.0f} ns; pair run", flush=True)
        with open(os.path.join(folder, "pair.sp"), "w") as handle:
            handle.write(transient_deck("pair", paths, schedule, schedule.end + 1e-9, "pair.raw", schedule.settle_start - 1e-9))
        run_ngspice(os.path.join(folder, "pair.sp"), os.path.join(folder, "pair.log"), ["pair.raw"])
        copies = [port.replace("xdut.", "xref.", 1) for port in PORTS + ["xdut.vwell"]]
        waves = pnoise.read_waveforms(os.path.join(folder, "pair.raw"), PORTS + copies)
        perturbed = {"time": waves["time"], **{port: waves[port] for port in PORTS}}
        reference = {"time": waves["time"], **{port: waves[copy] for port, copy in zip(PORTS + ["xdut.vwell"], copies)}}

        # estimate
        schedule = pnoise.read_schedule(os.path.join(folder, "schedule.json"))
        result = pnoise.estimate(reference, perturbed, schedule, OBSERVE, capacitance, spectra, OFFSET, mirrors=MIRRORS)
        with open(paths[1]) as handle:
            cells = parse_cells(handle.read())
        with open(paths[2]) as handle:
            cells.update(parse_cells(handle.read()))
        shares = pnoise.group_shares(result.contributions, grouper(cells, {"xdut": "barley_quad"}), GROUPS)
    except (EstimateError, BenchError, OSError) as error:
        print(f"pnoise failed: {error}", file=sys.stderr)
        return 1

    # report
    print("pnoise: estimate from the ISF of eight nodes (four with impulses, four mirrored) and .noise at the DC operating point, not a periodic noise analysis")
    for isf in result.isfs:
        print(f"  ISF {isf.node}: rms {isf.rms:.3f}, dc {isf.dc:+.4f}, qmax {isf.qmax * 1e12:.4g} pC "
              f"({isf.capacitance * 1e15:.4g} fF at {isf.peak:.3f} V peak)")
    print(f"f_osc_ghz = {result.frequency / 1e9:.5f}")
    print(f"l1m_dbc = {result.l_dbc:.2f}")
    for group in GROUPS:
        print(f"share_{group}_pct = {shares[group]:.2f}")
    print(f"pnoise: done in {(time.time() - started) / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
