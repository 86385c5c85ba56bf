"""Model bench: block runs, the model, and one transistor run a point"""

import os
import sys

import numpy as np

from model import model
from benches import circuit, spice, waveform

FREQUENCY = 2.44e9
VTUNE_POINTS = np.linspace(0.3, 1.5, 9)
REFERENCE_VTUNE = 0.9
REFERENCE_CODE = 8
CHECK_POINTS = ((3, 0.3), (8, 0.9), (12, 1.5))

# inductor admittance
INDUCTOR_DECK = """Barley-Quad inductor block run
{header}
{cells}
VA A 0 DC 0 AC 1
XL A 0 ind_q10
.control
ac lin 33 1.6g 3.6g
set wr_singlescale
set wr_vecnames
let yr = real(-i(va))
let yi = imag(-i(va))
wrdata inductor.txt yr yi
.endc
.end
"""

# well level the bias sets at this corner
BIAS_DECK = """Barley-Quad bias block run
{header}
{cells}
VDD VDD 0 {{vdd}}
VEN EN 0 {{vdd}}
* both switched rails at their running level, 1.3 % below VDD
EDDS VDDS 0 VDD 0 0.987
XB VDD 0 EN VDDS VDDS VWELL VLOOP VLOOP bias
.control
tran 1n 2u
meas tran vwell avg v(vwell) from=1.5u to=2u
echo "vwell $&vwell" > bias.txt
.endc
.end
"""

# qvco_core driven at its tank ports by an I/Q pair of tank-sized sines
CORE_DECK = """Barley-Quad core block run
{header}
{cells}
.param amp={{vdd/2}} cm={common}
VDD VDD 0 {{vdd}}
VWL VWELL 0 {vwell}
VVT VTUNE 0 {vtune}
VEI ENB 0 0
{bits}
VIP IP 0 SIN({{cm}} {{amp}} {frequency} 0 0 0)
VIN IN 0 SIN({{cm}} {{amp}} {frequency} 0 0 180)
VQP QP 0 SIN({{cm}} {{amp}} {frequency} 0 0 -90)
VQN QN 0 SIN({{cm}} {{amp}} {frequency} 0 0 90)
XC VDD 0 ENB ENB VDD VWELL VTUNE D0 D1 D2 D3 IP IN QP QN VDDS_I VDDS_Q qvco_core
.save v(ip) v(in) v(qp) v(qn) i(vip) i(vqp)
.options klu
.control
tran 4p {stop} 0 4p
set wr_singlescale
set wr_vecnames
let iip = -i(vip)
let iqp = -i(vqp)
wrdata core.txt v(ip) v(in) v(qp) v(qn) iip iqp
.endc
.end
"""

# one lo_buffer input at the node swing
BUFFER_DECK = """Barley-Quad buffer block run
{header}
{cells}
VDD VDD 0 {{vdd}}
VA A 0 SIN({common} {{vdd/4}} {frequency} 0 0 0)
XO VDD 0 VDD A Y lo_buffer
CY Y 0 100f
.save v(a) i(va)
.options klu
.control
tran 2p 20n 0 2p
set wr_singlescale
set wr_vecnames
let ia = -i(va)
wrdata buffer.txt v(a) ia
.endc
.end
"""

# tank common mode of the core at rest
COMMON_DECK = """Barley-Quad core operating point
{header}
{cells}
VDD VDD 0 {{vdd}}
VWL VWELL 0 {vwell}
VVT VTUNE 0 0.9
VEI ENB 0 0
RI IP IN 10
RQ QP QN 10
XC VDD 0 ENB ENB VDD VWELL VTUNE 0 0 0 0 IP IN QP QN VDDS_I VDDS_Q qvco_core
.control
op
echo "common $&v(ip)" > common.txt
.endc
.end
"""

# qvco_core free running on its inductors at the reference point
FREE_DECK = """Barley-Quad free-running core block run
{header}
{cells}
VDD VDD 0 {{vdd}}
VWL VWELL 0 {vwell}
VVT VTUNE 0 {vtune}
VEI ENB 0 0
{bits}
XC VDD 0 ENB ENB VDD VWELL VTUNE D0 D1 D2 D3 IP IN QP QN VDDS_I VDDS_Q qvco_core
XLI IP IN ind_q10
XLQ QP QN ind_q10
IKI IN IP PULSE(0 2m 0.2n 20p 20p 80p 1)
IKQ QN QP PULSE(0 2m 0.3n 20p 20p 80p 1)
.save v(ip) v(in)
.options klu
.control
tran 5p 40n
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(ip) v(in)
.endc
.end
"""

CORE_STOP = 30e-9
MEASURE_SPAN = 10e-9


def read_pairs(path):
    with open(path) as handle:
        fields = handle.read().split()
    if len(fields) != 2:
        raise waveform.MeasureError(f"{path}: expected one name and one value")
    try:
        return float(fields[1])
    except ValueError as error:
        raise waveform.MeasureError(f"{path}: {error}") from None


def capacitance(time, voltage, current, start, stop):
    """Im(I1 / V1) / w over whole cycles: the large-signal capacitance at the fundamental."""
    first, last, cycles = waveform.whole_cycles(time, voltage - np.mean(voltage[time >= start]), start, stop)
    volts = waveform.fundamental(time, voltage, first, last, cycles)
    amps = waveform.fundamental(time, current, first, last, cycles)
    omega = 2 * np.pi * cycles / (last - first)
    return float((amps / volts).imag / omega)


def main():
    try:
        folder, header_path, netlist = spice.environment()
        header = spice.header_at(header_path)
        with open(netlist) as handle:
            cells = handle.read()

        # inductor
        block = os.path.join(folder, "inductor")
        spice.run(block, "inductor", INDUCTOR_DECK.format(header=header, cells=cells))
        table = np.loadtxt(os.path.join(block, "inductor.txt"), skiprows=1)
        inductor = model.equivalent_inductance(table[:, 0], table[:, 1] + 1j * table[:, 2])

        # well level and tank common mode
        block = os.path.join(folder, "bias")
        spice.run(block, "bias", BIAS_DECK.format(header=header, cells=cells))
        vwell = read_pairs(os.path.join(block, "bias.txt"))
        block = os.path.join(folder, "common")
        spice.run(block, "common", COMMON_DECK.format(header=header, cells=cells, vwell=vwell))
        common = read_pairs(os.path.join(block, "common.txt"))
        print(f"well level {vwell:.4f} V, tank common mode {common:.4f} V", flush=True)

        # core against VTUNE at code 0, and each bit at the reference VTUNE
        def bit_pins(code):
            return "\n".join(f"VD{bit} D{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(4))

        def core_capacitance(name, vtune, code):
            block = os.path.join(folder, name)
            bits = bit_pins(code)
            spice.run(block, "core", CORE_DECK.format(header=header, cells=cells, vwell=vwell, vtune=vtune, bits=bits,
                                                      common=common, frequency=FREQUENCY, stop=CORE_STOP))
            waves = waveform.read_wrdata(os.path.join(block, "core.txt"))
            time = waves["time"]
            values = []
            for plus, minus, current in (("ip", "in", "iip"), ("qp", "qn", "iqp")):
                differential = waveform.signal(waves, plus) - waveform.signal(waves, minus)
                values.append(capacitance(time, differential, waves[current], CORE_STOP - MEASURE_SPAN, CORE_STOP))
            return float(np.mean(values))

        varactor = np.array([core_capacitance(f"core_vtune_{index}", vtune, 0) for index, vtune in enumerate(VTUNE_POINTS)])
        base = float(np.interp(REFERENCE_VTUNE, VTUNE_POINTS, varactor))
        bits = tuple(core_capacitance(f"core_bit_{bit}", REFERENCE_VTUNE, 1 << bit) - base for bit in range(4))
        print("tank capacitance at code 0: " + " ".join(f"{value * 1e15:.1f}" for value in varactor) + " fF", flush=True)
        print("bit capacitance: " + " ".join(f"{value * 1e15:.2f}" for value in bits) + " fF", flush=True)

        # free-running excess at the reference point
        block = os.path.join(folder, "free")
        spice.run(block, "free", FREE_DECK.format(header=header, cells=cells, vwell=vwell, vtune=REFERENCE_VTUNE,
                                                  bits=bit_pins(REFERENCE_CODE)))
        middles, frequencies, _ = circuit.cycle_frequencies(block, "ip", "in", None)
        free = circuit.window_frequency(middles, frequencies, 25e-9, 40e-9)
        inductance = float(np.interp(free, inductor.frequencies, inductor.inductance))
        driven = base + sum(bit for index, bit in enumerate(bits) if (REFERENCE_CODE >> index) & 1)
        excess = 1.0 / ((2 * np.pi * free) ** 2 * inductance) - driven
        print(f"free-running core {free / 1e9:.4f} GHz, {excess * 1e15:.1f} fF above the driven figure", flush=True)

        # buffer input
        block = os.path.join(folder, "buffer")
        spice.run(block, "buffer", BUFFER_DECK.format(header=header, cells=cells, common=common, frequency=FREQUENCY))
        waves = waveform.read_wrdata(os.path.join(block, "buffer.txt"))
        buffer = capacitance(waves["time"], waveform.signal(waves, "a"), waves["ia"], 10e-9, 20e-9)

        parameters = model.Parameters(inductor, model.Tank(VTUNE_POINTS, varactor, bits, buffer, excess),
                                      os.environ.get("SIGNOFF_CORNER", ""))

        # one transistor run a point
        errors = []
        for code, vtune in CHECK_POINTS:
            predicted = model.frequency(parameters, code, vtune)
            block = os.path.join(folder, f"check_{code}_{vtune}")
            spice.run(block, "check", circuit.deck(f"Barley-Quad model check, code {code}, VTUNE {vtune} V", header, netlist,
                                                   circuit.bit_sources([(0.0, code)]), [(0.0, vtune)], 40e-9))
            middles, frequencies, _ = circuit.cycle_frequencies(block)
            measured = circuit.window_frequency(middles, frequencies, 25e-9, 40e-9)
            errors.append(100.0 * abs(predicted / measured - 1.0))
            print(f"code {code}, VTUNE {vtune} V: model {predicted / 1e9:.4f} GHz, transistors {measured / 1e9:.4f} GHz",
                  flush=True)
    except (spice.SpiceError, waveform.MeasureError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    print(f"f_err_pct = {max(errors):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
