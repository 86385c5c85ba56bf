"""ngspice runs for the command benches"""

import os
import re
import subprocess

SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n"
ERROR_PATTERN = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|timestep too small", re.IGNORECASE | re.MULTILINE)


class SpiceError(Exception):
    pass


def environment():
    """The corner's folder, header and cell netlist that the sign-off tool hands a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError(f"not started by the sign-off tool: {', '.join(missing)} unset")
    folder, header, netlist = (os.environ[name] for name in names)
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise SpiceError(f"missing {path}")
    return folder, header, netlist


def header_at(header, temperature=None):
    """The corner header, with its temperature replaced when one is given."""
    with open(header) as handle:
        lines = handle.read().splitlines()
    if temperature is None:
        return "\n".join(lines)
    kept = [line for line in lines if not line.lower().startswith(".temp")]
    if len(kept) != len(lines) - 1:
        raise SpiceError(f"{header} does not hold exactly one .temp line")
    return "\n".join(kept + [f".temp {temperature}"])


def top_level(root="."):
    with open(os.path.join(root, "spice", "barley_quad.spice")) as handle:
        return handle.read()


def run(folder, name, deck):
    """Run one deck in batch mode in folder and return its log; any ngspice error fails."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    print(f"running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or ERROR_PATTERN.search(log):
        raise SpiceError(f"ngspice failed on {name}; see {os.path.join(folder, name + '.log')}")
    return log
