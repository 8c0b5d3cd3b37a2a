#!/usr/bin/env python3
"""Q and inductance of netlist/coil.spice from an ngspice AC run."""

import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist" / "coil.spice"

# ct and vss are grounded, and 1 A AC is driven into p and out of n, so the
# differential impedance is v(p) - v(n). L is read at 100 MHz, where it comes
# out about 0.2% below the Greenhouse value because of the Rs^2 C / L term.
DECK = """coil q and l
.include {netlist}
xcoil p n 0 0 coil
idrive n p dc 0 ac 1
.control
set num_threads=1
ac lin 1 100meg 100meg
let z = v(p) - v(n)
let l_nh = imag(z) / (2 * pi * frequency) * 1e9
echo "result l_nh $&l_nh"
ac lin 1 2.45g 2.45g
let z = v(p) - v(n)
let q = imag(z) / real(z)
echo "result q $&q"
.endc
.end
"""


def run():
    if not NETLIST.is_file():
        raise RuntimeError(f"{NETLIST} missing, run python3 -m secband_vco.coil")
    with tempfile.TemporaryDirectory(prefix="coil_") as folder:
        deck = Path(folder) / "coil.sp"
        deck.write_text(DECK.format(netlist=NETLIST))
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                                capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}\n{result.stdout}{result.stderr}")

    found = {}
    for name in ("l_nh", "q"):
        match = re.search(rf"^result {name} (\S+)\s*$", result.stdout, re.MULTILINE)
        if not match:
            raise RuntimeError(f"ngspice printed no {name}\n{result.stdout}{result.stderr}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise RuntimeError(f"{name} is not a number: {match.group(1)!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise RuntimeError(f"{name} = {value} is not a positive number")
        found[name] = value
    return found


def main():
    try:
        found = run()
    except (OSError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"coil bench: {error}", file=sys.stderr)
        return 1
    print(f"q = {found['q']:.4f}")
    print(f"l_nh = {found['l_nh']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
