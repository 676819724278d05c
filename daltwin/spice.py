import re
import subprocess
from pathlib import Path

# the kit's model bins take the width per finger, as HSPICE does, so every run sets hsa
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"

FAILURE = re.compile(r"^\s*(error|fatal)|aborted|timestep too small|simulation interrupted",
                     re.M | re.I)


def run(deck, log=None):
    """Run one deck in batch mode in its own folder; RuntimeError on any failure."""
    deck = Path(deck).resolve()
    log = Path(log) if log else deck.with_suffix(".log")
    (deck.parent / ".spiceinit").write_text(SPICEINIT)
    try:
        with log.open("w") as stream:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream,
                                    stderr=subprocess.STDOUT, check=False)
    except OSError as error:
        raise RuntimeError(f"ngspice did not start: {error}") from None
    text = log.read_text(errors="replace")
    found = FAILURE.search(text)
    if result.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit {result.returncode}"
        raise RuntimeError(f"ngspice failed on {deck} ({reason}), see {log}")
    return text
