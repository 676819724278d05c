import math
from pathlib import Path

import numpy as np


def read_wrdata(path):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into name -> array."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")

    names = lines[0]
    if _all_numeric(names):
        raise ValueError(f"{path}: no header line")
    if names[0].lower() != "time":
        raise ValueError(f"{path}: first column is {names[0]}, not time")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector name in header")
    if len(lines) < 2:
        raise ValueError(f"{path}: header but no data")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ValueError(f"{path}: row {number} has {len(fields)} values, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}: row {number} is not numeric") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}: row {number} holds nan or inf")
        rows.append(row)

    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: time column is not increasing")

    names[0] = "time"
    return {name: table[:, column] for column, name in enumerate(names)}


def read_raw_last(path):
    """Every vector's last value from an ngspice binary raw file of real data, as name -> value."""
    return {name: float(values[-1]) for name, values in read_raw_tail(path, 1).items()}


def read_raw_tail(path, points):
    """Every vector's last points values (fewer if the file holds fewer) from an ngspice binary raw
    file of real data, as name -> array."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    if points < 1:
        raise ValueError(f"points must be 1 or more, not {points}")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: no binary section")
    header = blob[:marker].decode("ascii", errors="replace").splitlines()

    fields = {}
    names = []
    listing = False
    for line in header:
        if listing and line[:1].isspace():
            parts = line.split()
            if len(parts) < 3:
                raise ValueError(f"{path}: variable line {line.strip()!r}")
            names.append(parts[1])
            continue
        listing = False
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            listing = True
    if "complex" in fields.get("flags", "").lower():
        raise ValueError(f"{path}: complex data")
    try:
        count = int(fields["no. variables"])
        total = int(fields["no. points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count") from None
    if len(names) != count or total < 1:
        raise ValueError(f"{path}: {len(names)} variables listed, header says {count}, {total} points")

    data = blob[marker + len(b"Binary:\n"):]
    if len(data) != 8 * count * total:
        raise ValueError(f"{path}: {len(data)} bytes of data, expected {8 * count * total}")
    kept = min(points, total)
    table = np.frombuffer(data[-8 * count * kept:], dtype="<f8").reshape(kept, count)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: the last points hold nan or inf")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def _all_numeric(fields):
    try:
        [float(field) for field in fields]
    except ValueError:
        return False
    return True


def _pair(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"arrays do not match: {t.shape} and {v.shape}")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level in the direction edge, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = _pair(t, v)

    # a sample exactly on the level counts as above it
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges):
    """Mean frequency in Hz from same-direction crossing times."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise ValueError(f"need at least 2 edges, got {edges.size}")
    span = edges[-1] - edges[0]
    if span <= 0:
        raise ValueError("edge times are not increasing")
    return (edges.size - 1) / span


def phase_errors(ref_edges, fb_edges):
    """Nearest feedback edge minus each reference edge in seconds, positive when fb lags."""
    return edge_phase_errors(ref_edges, fb_edges)[1]


def edge_phase_errors(ref_edges, fb_edges):
    """Reference edges that have a feedback edge within half a period, and their phase errors."""
    ref_edges = np.sort(np.asarray(ref_edges, dtype=float))
    fb_edges = np.sort(np.asarray(fb_edges, dtype=float))
    if ref_edges.size < 2 or fb_edges.size < 1:
        raise ValueError("need at least 2 reference edges and 1 feedback edge")
    half_period = 0.5 / frequency(ref_edges)

    # nearest feedback edge on either side
    after = np.searchsorted(fb_edges, ref_edges)
    before = np.clip(after - 1, 0, fb_edges.size - 1)
    after = np.clip(after, 0, fb_edges.size - 1)
    late = fb_edges[after] - ref_edges
    early = fb_edges[before] - ref_edges
    errors = np.where(np.abs(late) < np.abs(early), late, early)

    matched = np.abs(errors) < half_period
    if np.count_nonzero(matched) < 2:
        raise ValueError(f"only {np.count_nonzero(matched)} reference edges have a feedback edge "
                         "within half a period")
    return ref_edges[matched], errors[matched]


def _values(values, what):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError(f"{what}: no values")
    if np.any(np.isnan(values)):
        raise ValueError(f"{what}: NaN in values")
    return values


def static_phase_error(errors):
    """Magnitude of the mean phase error."""
    return abs(float(np.mean(_values(errors, "static_phase_error"))))


def wander(errors, count=10):
    """Largest deviation from their mean over the last count errors."""
    errors = _values(errors, "wander")
    if count < 1 or errors.size < count:
        raise ValueError(f"wander needs {count} errors, got {errors.size}")
    tail = errors[-count:]
    return float(np.max(np.abs(tail - np.mean(tail))))


def drift(errors, count=5):
    """Least-squares slope of the last count errors, per cycle."""
    errors = _values(errors, "drift")
    if count < 2 or errors.size < count:
        raise ValueError(f"drift needs {max(count, 2)} errors, got {errors.size}")
    slope, _ = np.polyfit(np.arange(count), errors[-count:], 1)
    return float(slope)


def levels_before(t, v, edges, lead):
    """v at lead before each edge, by linear interpolation; every sample must lie inside the data."""
    t, v = _pair(t, v)
    edges = np.asarray(edges, dtype=float)
    if t.size < 2 or edges.size == 0:
        raise ValueError("levels_before needs at least 2 samples and 1 edge")
    if lead < 0:
        raise ValueError(f"lead must not be negative, got {lead}")
    times = edges - lead
    if np.any(np.isnan(times)) or times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("a sample time lies outside the data")
    return np.interp(times, t, v)


def response_gap(reference, other):
    """Largest gap between two responses aligned by index, as a share of the reference's peak.

    other must cover every point of reference; any points it has beyond that are ignored.
    """
    reference = _values(reference, "response_gap reference")
    other = _values(other, "response_gap other")
    if other.size < reference.size:
        raise ValueError(f"response_gap: {other.size} points against {reference.size} in the reference")
    peak = float(np.max(np.abs(reference)))
    if peak == 0:
        raise ValueError("response_gap: the reference response is zero")
    return float(np.max(np.abs(other[:reference.size] - reference)) / peak)


def spur_dbc(edges, f_spur):
    """Sideband level in dBc of the phase modulation at f_spur, from rising-edge times.

    Pass ten spur periods or more, because the line fit takes up part of the tone on a
    short record (up to 8 dB low at one spur period, 0.05 dB at ten).
    """
    edges = np.sort(np.asarray(edges, dtype=float))
    if edges.size < 20:
        raise ValueError(f"spur_dbc needs at least 20 edges, got {edges.size}")
    period, _ = np.polyfit(np.arange(edges.size), edges, 1)

    # trim to whole spur periods, each edge standing for one carrier period
    spur_periods = math.floor((edges.size + 0.5) * period * f_spur)
    if spur_periods < 1:
        raise ValueError("record is shorter than one spur period")
    count = min(edges.size, round(spur_periods / (f_spur * period)))
    edges = edges[:count]

    # phase deviation from the best straight line
    k = np.arange(count)
    period, start = np.polyfit(k, edges, 1)
    phi = 2 * np.pi * (edges - start - k * period) / period

    amplitude = abs(2.0 / count * np.sum(phi * np.exp(-2j * np.pi * f_spur * edges)))
    if amplitude == 0:
        return -math.inf
    return 20 * math.log10(amplitude / 2)


def window_mean(t, v, t_start, t_stop):
    """Time average of v over [t_start, t_stop], trapezoidal on the samples and the window's ends."""
    t, v = _pair(t, v)
    if t.size < 2 or not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(f"window {t_start} to {t_stop} is empty or outside the data")

    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.interp(times, t, v)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (t_stop - t_start))


def average_power(t, i_supply, vdd, t_start, t_stop):
    """Supply power in W over [t_start, t_stop], from the ngspice source current."""
    # ngspice counts current into the + terminal, so a supply delivering power reads negative
    return -vdd * window_mean(t, i_supply, t_start, t_stop)


def worst(values, bound="max"):
    """Worst case of a figure: largest for an upper limit (max), smallest for a lower (min)."""
    if bound not in ("max", "min"):
        raise ValueError(f"bound must be 'max' or 'min', not {bound!r}")
    values = _values(values, "worst")
    return float(np.max(values) if bound == "max" else np.min(values))


def window_charges(t, i, centres, half_width):
    """Charge of current i in each window centre +- half_width, which must lie inside the data."""
    centres = np.asarray(centres, dtype=float)
    if centres.size == 0 or half_width <= 0:
        raise ValueError("window_charges needs at least one window of positive width")
    return np.array([2 * half_width * window_mean(t, i, centre - half_width, centre + half_width)
                     for centre in centres])


def edge_gain(offsets, charges):
    """Net charge per second of phase offset, fitted over edges with at least two offsets."""
    offsets = _values(offsets, "edge_gain offsets")
    charges = _values(charges, "edge_gain charges")
    if offsets.size != charges.size or offsets.size < 3:
        raise ValueError(f"edge_gain needs 3 or more offset and charge pairs, got {offsets.size} and {charges.size}")
    if np.ptp(offsets) == 0:
        raise ValueError("edge_gain needs more than one phase offset")
    slope, _ = np.polyfit(offsets, charges, 1)
    return float(slope)


def duty_cycles(rises, falls):
    """High share of each whole cycle: rising edge to the next falling edge, over the rising-edge period.

    Falling edges before the first rise or after the last are dropped, and every cycle must hold
    exactly one falling edge.
    """
    rises = _values(rises, "duty_cycles rises")
    falls = _values(falls, "duty_cycles falls")
    if rises.ndim != 1 or falls.ndim != 1:
        raise ValueError("duty_cycles takes one-dimensional edge lists")
    if not np.all(np.isfinite(rises)) or not np.all(np.isfinite(falls)):
        raise ValueError("duty_cycles: an edge time is not finite")
    if rises.size < 2:
        raise ValueError(f"duty_cycles needs at least 2 rising edges, got {rises.size}")
    if np.any(np.diff(rises) <= 0) or np.any(np.diff(falls) <= 0):
        raise ValueError("duty_cycles: edge times are not increasing")

    # falls inside each cycle
    first = np.searchsorted(falls, rises[:-1], side="right")
    last = np.searchsorted(falls, rises[1:], side="left")
    counts = last - first
    if np.any(counts != 1):
        cycle = int(np.flatnonzero(counts != 1)[0])
        raise ValueError(f"duty_cycles: cycle {cycle} holds {counts[cycle]} falling edges, not 1")
    return (falls[first] - rises[:-1]) / np.diff(rises)


def start_time(t, v, since, settle, share=0.9, tolerance=0.02):
    """Time from since until v last rises through share of its final value and stays above it.

    The final value is the mean over the last settle seconds, and v must hold within tolerance
    of it there, or the start is not over. The last rise, not the first, so that the coupling
    spike of the enable edge, which can be under way at since, does not read as the start.
    """
    t, v = _pair(t, v)
    if t.size < 3 or settle <= 0 or not t[0] <= since < t[-1] - settle:
        raise ValueError(f"a start at {since} with {settle} s to settle is outside the data")
    tail = t >= t[-1] - settle
    final = window_mean(t, v, t[-1] - settle, t[-1])
    if not final > 0:
        raise ValueError(f"the signal never starts (final value {final:.4g})")
    if np.ptp(v[tail]) > tolerance * final:
        raise ValueError(f"the signal still moves {np.ptp(v[tail]) / final:.1%} over its last {settle} s")
    after = t >= since
    rises = crossings(t[after], v[after], share * final, "rise")
    if rises.size == 0:
        raise ValueError(f"the signal does not rise through {share:.0%} of its final value after the start")
    return float(rises[-1] - since)


def trim_dnl(currents, codes=64):
    """Differential nonlinearity of every step of a trim staircase in LSB, and the LSB.

    currents holds one current for each code, code 0 first. The LSB is the end-point step
    (I(codes - 1) - I(0)) / (codes - 1), and step k, from code k to k + 1, reads
    (I(k + 1) - I(k)) / LSB - 1.
    """
    currents = _values(currents, "trim_dnl")
    if currents.ndim != 1 or currents.size != codes:
        raise ValueError(f"trim_dnl needs {codes} currents, one for each code, got shape {currents.shape}")
    if not np.all(np.isfinite(currents)):
        raise ValueError("trim_dnl: a current is not finite")

    # a staircase that falls end to end would read as linear with a negative LSB
    lsb = (currents[-1] - currents[0]) / (codes - 1)
    if not lsb > 0:
        raise ValueError(f"trim_dnl: the current does not rise from code 0 to code {codes - 1} "
                         f"({currents[0]:.4g} to {currents[-1]:.4g})")
    return np.diff(currents) / lsb - 1, float(lsb)


def worst_dnl(curves, codes=64):
    """Name, step and signed DNL of the largest magnitude over named staircases (name -> currents)."""
    if not curves:
        raise ValueError("worst_dnl: no curves")
    found = None
    for name, currents in curves.items():
        dnl, _ = trim_dnl(currents, codes)
        step = int(np.argmax(np.abs(dnl)))
        if found is None or abs(dnl[step]) > abs(found[2]):
            found = (name, step, float(dnl[step]))
    return found
