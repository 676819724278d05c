"""A block deck (benches/*.sp) run on the corner's header through spice.card_header, so that its
xhigh_po carries the foundry card's temperature coefficient, which signoff's own deck runs would drop.
The deck's cell includes give way to the corner's netlist, as in signoff's deck runs; every figure
that the log prints as "name = number" is printed for signoff to judge."""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from daltwin import spice  # noqa: E402

CELL_INCLUDE = re.compile(r'^\.include\s+"?analog/\S+\.spice"?\s*$', re.I)
OTHER_INCLUDE = re.compile(r'^\.include\s+"?([^"\s]+)"?\s*$', re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")


def deck_text(source, header, netlist):
    """The deck with the corner's header and netlist in place of its cell includes; other includes
    are read from the project's root."""
    lines = Path(source).read_text().splitlines()
    if not lines:
        raise RuntimeError(f"{source} is empty")
    body = []
    for line in lines[1:]:
        if CELL_INCLUDE.match(line):
            continue
        found = OTHER_INCLUDE.match(line)
        body.append(f'.include "{ROOT / found.group(1)}"' if found else line)
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body]) + "\n"


def figures(log):
    """name = number lines of an ngspice log, in order; a name printed twice keeps its last value."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    return found


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: deck.py benches/NAME.sp")
    source = ROOT / sys.argv[1]
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        header = spice.bench_header()
        path = folder / source.name
        path.write_text(deck_text(source, header, netlist))
        found = figures(spice.run(path))
    except (KeyError, OSError, RuntimeError) as error:
        sys.exit(f"deck: {error}")
    if not found:
        sys.exit(f"deck: {source.name} printed no figure")
    for name, value in found.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
