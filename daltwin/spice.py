import os
import re
import subprocess
import tempfile
import threading
from pathlib import Path

# the kit's model bins take the width per finger, as HSPICE does, so every run sets hsa
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"

_usage = threading.local()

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


def thread_cpu_seconds():
    """CPU time of every ngspice run that this thread has finished."""
    return getattr(_usage, "seconds", 0.0)


def run(deck, log=None):
    """Run one deck in batch mode in its own folder; RuntimeError on any failure."""
    deck = Path(deck).resolve()
    log = Path(log) if log else deck.with_suffix(".log")
    prepare(deck.parent)
    try:
        with log.open("w") as stream:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream,
                                       stderr=subprocess.STDOUT)
    except OSError as error:
        raise RuntimeError(f"ngspice did not start: {error}") from None

    # reaped here rather than by Popen, for the child's own CPU time
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    _usage.seconds = thread_cpu_seconds() + usage.ru_utime + usage.ru_stime

    text = log.read_text(errors="replace")
    found = FAILURE.search(text)
    if process.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit {process.returncode}"
        raise RuntimeError(f"ngspice failed on {deck} ({reason}), see {log}")
    return text


TEMPERATURE = re.compile(r"^\.temp\s+\S+\s*$", re.M | re.I)


def header_at(header, temp, folder):
    """A copy of the corner's model header in folder with its one .temp line set to temp (deg C),
    so that a bench can run the corner's process, supply and passives at another temperature."""
    header = Path(header)
    text = header.read_text()
    found = TEMPERATURE.findall(text)
    if len(found) != 1:
        raise RuntimeError(f"{header} holds {len(found)} .temp lines, not one")
    path = Path(folder) / f"header_t{temp:g}.spice"
    path.write_text(TEMPERATURE.sub(f".temp {temp:g}", text))
    return path
