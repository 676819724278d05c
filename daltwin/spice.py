import os
import re
import subprocess
import tempfile
from pathlib import Path

# the kit's model bins take the width per finger, as HSPICE does, so every run sets hsa
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"

FAILURE = re.compile(r"^\s*(error|fatal)|aborted|timestep too small|simulation interrupted",
                     re.M | re.I)


def prepare(folder):
    """Write the folder's .spiceinit once, atomically, since parallel runs may share the folder."""
    path = Path(folder) / ".spiceinit"
    if path.is_file() and path.read_text() == SPICEINIT:
        return
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=".spiceinit.")
    with os.fdopen(handle, "w") as stream:
        stream.write(SPICEINIT)
    os.replace(temporary, path)


def run(deck, log=None):
    """Run one deck in batch mode in its own folder; RuntimeError on any failure."""
    deck = Path(deck).resolve()
    log = Path(log) if log else deck.with_suffix(".log")
    prepare(deck.parent)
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
