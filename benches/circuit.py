"""Whole-circuit decks for the command benches"""

import os

import numpy as np

from benches import spice, waveform

# The bias's release timer node, held at zero at the operating point of a run that starts with EN high.
# The well filter is then bypassed at the start and released as after an EN edge, so the wells follow
# the loop's own level in oscillation instead of the level frozen at the balanced operating point.
RELEASE_TIMER = "xbias.tm"


def release_hold(copies=("xdut",)):
    return [f".ic v({copy}.{RELEASE_TIMER})=0" for copy in copies]


# whole circuit, enabled from the start, pins through 1 kOhm
STIMULUS = """
VSUP SUP 0 {{vdd}}
RSUP SUP VDD 0.1
VEN ENS 0 {{vdd}}
REN ENS EN 1k
{bits}
VVT VTS 0 PWL({vtune})
RVT VTS VTUNE 1k
XDUT VDD 0 EN B0 B1 B2 B3 VTUNE IP_O QP_O IN_O QN_O barley_quad
CIP IP_O 0 100f
CIN IN_O 0 100f
CQP QP_O 0 100f
CQN QN_O 0 100f
INIP xdut.ip 0 DC 0 TRRANDOM(2 50p 0 0.67u 0)
ININ xdut.in 0 DC 0 TRRANDOM(2 50p 0 0.67u 0)
INQP xdut.qp 0 DC 0 TRRANDOM(2 50p 0 0.67u 0)
INQN xdut.qn 0 DC 0 TRRANDOM(2 50p 0 0.67u 0)
IKI xdut.in xdut.ip PULSE(0 2m 0.2n 20p 20p 80p 1)
IKQ xdut.qn xdut.qp PULSE(0 2m 0.3n 20p 20p 80p 1)
{hold}
.save v(vtune) v(xdut.ip) v(xdut.in)
.options klu
.control
tran {step} {stop}
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vtune) v(xdut.ip) v(xdut.in)
.endc
.end
"""

def pwl(points):
    return " ".join(f"{time:.4g} {value:.6g}" for time, value in points)


def bit_sources(code_points):
    """Band pins as PWL sources from a list of (time, code), with 100 ps edges."""
    lines = []
    for bit in range(4):
        points = []
        for index, (time, code) in enumerate(code_points):
            level = "{vdd}" if (code >> bit) & 1 else "0"
            if index:
                points.append(f"{time:.4g} {previous}")
                points.append(f"{time + 100e-12:.4g} {level}")
            else:
                points.append(f"0 {level}")
            previous = level
        points.append(f"1 {previous}")
        lines.append(f"VB{bit} B{bit}S 0 PWL({' '.join(points)})")
        lines.append(f"RB{bit} B{bit}S B{bit} 1k")
    return "\n".join(lines)


def deck(title, header, netlist, bits, vtune_points, stop, step=5e-12):
    """The whole circuit enabled from the start, with PWL band pins and VTUNE."""
    with open(netlist) as handle:
        cells = handle.read()
    return "\n".join([title, header, cells, spice.top_level(),
                      STIMULUS.format(bits=bits, vtune=pwl(vtune_points), stop=f"{stop:.4g}", step=f"{step:.4g}",
                                    hold="\n".join(release_hold()))])


def cycle_frequencies(folder, plus="xdut.ip", minus="xdut.in", vtune="vtune"):
    """Mid-cycle times, cycle frequencies and VTUNE of the tank in folder/waves.txt."""
    waves = waveform.read_wrdata(os.path.join(folder, "waves.txt"))
    time = waves["time"]
    tank = waveform.signal(waves, plus) - waveform.signal(waves, minus)
    crossings = waveform.rising_crossings(time, tank)
    middles = 0.5 * (crossings[:-1] + crossings[1:])
    tuning = None if vtune is None else np.interp(middles, time, waveform.signal(waves, vtune))
    return middles, 1.0 / np.diff(crossings), tuning


def window_frequency(middles, frequencies, start, stop):
    inside = (middles >= start) & (middles <= stop)
    if np.count_nonzero(inside) < 10:
        raise waveform.MeasureError(f"fewer than 10 cycles between {start:.3g} and {stop:.3g} s")
    return float(np.mean(frequencies[inside]))
