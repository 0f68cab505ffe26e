# ----------------------------------------------------------------------------
# clkinvkapwr_4_x0_long.py    deliberate test bug, pull-up X0 at twice its length
# ----------------------------------------------------------------------------

# Deliberate test bug. Writes the kit's subcircuit of
# sky130_fd_sc_hd__lpflow_clkinvkapwr_4 with pfet X0, one of the six parallel
# pull-ups of its output stage, at twice its drawn length. Characterised from
# this netlist the cell's rising output is slower than the kit's, while the
# audit and the holdout run the kit's own netlist.

import argparse
import re
import sys
from pathlib import Path

from ivcornerfit import kit

CELL   = "sky130_fd_sc_hd__lpflow_clkinvkapwr_4"
DEVICE = "X0"
LENGTH = re.compile(r"(?<=\sl=)([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", re.IGNORECASE)


class FaultError(RuntimeError):
    pass


def lengthened(text, device=DEVICE, factor=2.0):
    """The subcircuit text with the device's l multiplied by factor. The
    device must be a pfet with an l, and must appear exactly once."""
    lines = text.splitlines(keepends=True)
    found = [index for index, line in enumerate(lines)
             if line.split() and line.split()[0] == device]
    if len(found) != 1:
        raise FaultError(f"{device} appears {len(found)} times in the subcircuit, not once")
    line = lines[found[0]]

    words = line.split()
    if len(words) < 6 or "pfet" not in words[5].lower():
        raise FaultError(f"{device} is not a pfet: {line.strip()!r}")
    lengths = LENGTH.findall(line)
    if len(lengths) != 1:
        raise FaultError(f"{device} has {len(lengths)} l parameters, not one: {line.strip()!r}")

    lines[found[0]] = LENGTH.sub(lambda match: f"{float(match[1]) * factor:g}", line)
    return "".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"write {CELL} with {DEVICE} at twice its "
                                                 "length")
    parser.add_argument("output", type=Path, help="netlist to write")
    parser.add_argument("--root", help="kit root (default $PDK_ROOT/" + kit.KIT_NAME + ")")
    args = parser.parse_args(argv)

    try:
        text = lengthened(kit.subcircuit(CELL, args.root))
    except (FaultError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"{args.output}: {CELL} with {DEVICE} at twice its length")
    return 0


if __name__ == "__main__":
    sys.exit(main())
