# ----------------------------------------------------------------------------------------------
# measure.py  Held values, settling, THD and wake time from waveforms
# ----------------------------------------------------------------------------------------------
import math

import numpy as np


class MeasureError(Exception):
    """A waveform or an argument that cannot give the figure asked for."""


def read_wrdata(path, names, scale="time"):
    """Read an ngspice wrdata file (set wr_vecnames, set wr_singlescale) into {name: array}.

    Columns are found by name in the header line, so their order does not matter; every name asked for
    must be there, every row must be numeric and complete, and the scale (time, or frequency for an AC
    file) must rise strictly.
    """
    try:
        with open(path) as f:
            lines = [ln.split() for ln in f if ln.strip()]
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    if len(lines) < 3:
        raise MeasureError(f"{path}: {len(lines)} lines, no waveform")
    header = [h.lower() for h in lines[0]]
    want = [scale] + [n.lower() for n in names]
    missing = [n for n in want if n not in header]
    if missing:
        raise MeasureError(f"{path}: no column {missing} in header {header}")
    try:
        rows = np.array([[float(x) for x in ln] for ln in lines[1:]])
    except ValueError as e:
        raise MeasureError(f"{path}: a row is not numeric ({e})") from e
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not all have {len(header)} columns")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    t = rows[:, header.index(scale)]
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{path}: {scale} does not rise strictly")
    return {n: rows[:, header.index(n.lower())] for n in [scale] + list(names)}



def read_raw_ascii(path):
    """Read one plot of an ngspice ASCII raw file (set filetype=ascii, write) into an ordered list
    of (name, array). Names may repeat and may hold spaces; the scale is the first entry."""
    try:
        with open(path) as f:
            lines = f.read().split("\n")
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    head = {}
    for ln in lines:
        if ln in ("Variables:", "Values:"):
            break
        key, _, value = ln.partition(":")
        head[key.strip()] = value.strip()
    try:
        count, points = int(head["No. Variables"]), int(head["No. Points"])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (KeyError, ValueError) as e:
        raise MeasureError(f"{path}: not an ngspice ASCII raw file ({e})") from e
    if "complex" in head.get("Flags", ""):
        raise MeasureError(f"{path}: complex values are not read")
    names = []
    for ln in lines[start:start + count]:
        fields = ln.strip("\t ").split("\t")
        if len(fields) < 2 or not fields[0].isdigit() or int(fields[0]) != len(names):
            raise MeasureError(f"{path}: garbled variable line '{ln}'")
        names.append(fields[1])
    numbers = []
    for ln in lines[values_at:]:
        fields = ln.split()
        if fields:
            try:
                numbers.append(float(fields[-1]))
            except ValueError as e:
                raise MeasureError(f"{path}: a value is not numeric ({e})") from e
    if len(names) != count or len(numbers) != count * points or points < 1:
        raise MeasureError(f"{path}: {len(numbers)} values for {count} variables at {points} points")
    table = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    return [(name, table[:, i]) for i, name in enumerate(names)]

def rising_edges(t, v, level):
    """Times at which v rises through level, by linear interpolation."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    idx = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def falling_edges(t, v, level):
    """Times at which v falls through level."""
    return rising_edges(t, -np.asarray(v, float), -level)


def at(t, v, times):
    """Values of v at the given times (linear interpolation); every time must lie inside the record."""
    t = np.asarray(t, float)
    times = np.atleast_1d(np.asarray(times, float))
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError(f"a read at {times.min():.4g}..{times.max():.4g} s lies outside the record "
                           f"{t[0]:.4g}..{t[-1]:.4g} s")
    return np.interp(times, t, np.asarray(v, float))


def held_reads(t, ph2, level, delay=450e-9, ready=None, ready_level=None):
    """Read times: each ph2 rising edge plus delay, for the edges whose read lies inside the record.

    Returns (edges, reads). A read must also come before that hold ends (ph2 falls), or the hold was
    shorter than the delay and the value read would not be a held one. With ready given, only the
    holds that begin with ready above ready_level are kept (the valid ones).
    """
    if delay <= 0:
        raise MeasureError("the read delay must be positive")
    rises = rising_edges(t, ph2, level)
    falls = falling_edges(t, ph2, level)
    edges, reads = [], []
    for r in rises:
        tr = r + delay
        if tr > t[-1]:
            break
        later = falls[falls > r]
        if later.size and later[0] < tr:
            raise MeasureError(f"the hold starting at {r:.4g} s ends before its read at {tr:.4g} s")
        edges.append(r)
        reads.append(tr)
    edges, reads = np.array(edges), np.array(reads)
    if ready is not None:
        ok = at(t, ready, edges) > ready_level
        edges, reads = edges[ok], reads[ok]
    return edges, reads


def func_error(t, ph2, vdiff, vin, vcm, level, ready=None, ready_level=None, delay=450e-9, fs=1.6,
               min_reads=9):
    """Worst held-output error against the ideal Vin - VCM, in percent of full scale.

    The ideal is taken from the input sources at the ph2 rising edge (the sample just taken); only holds
    that begin with ready high count when ready is given. Returns (err_pct, reads, errors).
    """
    edges, reads = held_reads(t, ph2, level, delay, ready, ready_level)
    if len(reads) < min_reads:
        raise MeasureError(f"{len(reads)} valid holds, fewer than {min_reads}")
    ideal = at(t, vin, edges) - at(t, vcm, edges)
    errors = at(t, vdiff, reads) - ideal
    return float(np.max(np.abs(errors)) / fs * 100.0), reads, errors


def held_transfer(t, ph2, vdiff, vinp, vinn, level, delay=450e-9, skip=0, min_reads=1):
    """Held differential values against the input each hold sampled, for a differential input.

    The input difference VINP - VINN and the input CM (VINP + VINN) / 2 are taken from the sources at
    each ph2 rising edge, the held value at the read. The first `skip` holds are dropped, and at least
    min_reads must remain. Returns (reads, difference, cm, held).
    """
    edges, reads = held_reads(t, ph2, level, delay)
    if skip < 0:
        raise MeasureError("skip must not be negative")
    edges, reads = edges[skip:], reads[skip:]
    if reads.size < max(min_reads, 1):
        raise MeasureError(f"{reads.size} holds after the first {skip}, fewer than {min_reads}")
    p, n = at(t, vinp, edges), at(t, vinn, edges)
    return reads, p - n, (p + n) / 2, at(t, vdiff, reads)


def cm_step_error(difference, cm, held, step, fs=1.6, zero_tol=1e-3, step_tol=1e-3):
    """Held-output change for an input-CM step at zero difference, in percent of full scale.

    Consecutive holds whose input difference is zero (within zero_tol) and whose input CM differs by
    `step` (within step_tol) form a step; at least one must be found, and the figure is the largest
    change of the held value over them, as a magnitude. Returns (err_pct, [(index, change)]).
    """
    difference, cm, held = (np.asarray(a, float) for a in (difference, cm, held))
    if not difference.size == cm.size == held.size:
        raise MeasureError("difference, CM and held values differ in length")
    steps = []
    for i in range(held.size - 1):
        if (abs(difference[i]) <= zero_tol and abs(difference[i + 1]) <= zero_tol
                and abs(abs(cm[i + 1] - cm[i]) - step) <= step_tol):
            steps.append((i, float(held[i + 1] - held[i])))
    if not steps:
        raise MeasureError(f"no two consecutive holds at zero difference with a {step:g} V CM step")
    worst = max(abs(change) for _, change in steps)
    return float(worst / fs * 100.0), steps


def stretched_holds(t, ph2, vdiff, level, late):
    """ph2 rising edges of the holds that last at least `late`, by the sign of the value held at
    edge + late. Two such holds of one sign are refused."""
    rises = rising_edges(t, ph2, level)
    falls = falling_edges(t, ph2, level)
    found = {}
    for r in rises:
        later = falls[falls > r]
        end = later[0] if later.size else t[-1]
        if end - r < late:
            continue
        sign = "+" if at(t, vdiff, [r + late])[0] > 0 else "-"
        if sign in found:
            raise MeasureError(f"two stretched holds of sign {sign}")
        found[sign] = float(r)
    return found


def settle_error(t, ph2, vdiff, level, early=450e-9, late=5e-6, fs=1.6):
    """Settling error of the stretched holds, in percent of the 1.6 V step.

    For each hold that lasts longer than `late`, the error is V(edge + early) - V(edge + late), both read
    in that same hold. There must be one stretched hold of each sign of the held value; the figure is the
    worst (largest magnitude) of them. Returns (err_pct, {sign: error_volts}).
    """
    if not 0 < early < late:
        raise MeasureError("need 0 < early < late")
    edges = stretched_holds(t, ph2, vdiff, level, late)
    if set(edges) != {"+", "-"}:
        raise MeasureError(f"stretched holds found for signs {sorted(edges)}, need one of each")
    found = {}
    for sign, r in edges.items():
        v_early, v_late = at(t, vdiff, [r + early, r + late])
        found[sign] = v_early - v_late
    worst = max(found.values(), key=abs)
    return float(abs(worst) / fs * 100.0), found


def wake_time(t_en, reads, values, rel_tol=1e-3, min_after=3):
    """Wake-up time: from the enable edge to the first read from which every held value stays within
    rel_tol of the last one. At least min_after reads must follow that read, or the record is too short
    to show that the output has settled. Returns (t_wake, index)."""
    reads = np.asarray(reads, float)
    values = np.asarray(values, float)
    if reads.size != values.size or reads.size < min_after + 1:
        raise MeasureError(f"{reads.size} reads, too few to judge settling")
    final = values[-1]
    if final == 0:
        raise MeasureError("the final held value is zero: nothing to settle to")
    ok = np.abs(values - final) <= rel_tol * abs(final)
    bad = np.nonzero(~ok)[0]
    first = int(bad[-1] + 1) if bad.size else 0
    if reads.size - 1 - first < min_after:
        raise MeasureError(f"settled only at read {first} of {reads.size}: record too short")
    if reads[first] <= t_en:
        raise MeasureError("the first settled read comes before the enable edge")
    return float(reads[first] - t_en), first


def harmonic_bins(n, fund_bin, harmonics):
    """FFT bins (0..n/2) into which harmonics of fund_bin alias in an n-point record."""
    bins = []
    for k in harmonics:
        b = (k * fund_bin) % n
        bins.append(min(b, n - b))
    return bins


def thd_dbc(samples, fund_bin, harmonics=range(2, 11)):
    """THD of a coherent record in dBc: harmonics 2-10, each at its aliased bin, against the fundamental.

    The record must be coherent: fund_bin and the length share no factor, so no harmonic folds onto the
    fundamental, onto DC, or onto another harmonic's bin.
    """
    x = np.asarray(samples, float)
    n = x.size
    if n < 8 or not np.all(np.isfinite(x)):
        raise MeasureError(f"a record of {n} finite samples is needed")
    if math.gcd(fund_bin, n) != 1:
        raise MeasureError(f"bin {fund_bin} is not coherent in {n} samples")
    bins = harmonic_bins(n, fund_bin, harmonics)
    if len(set(bins)) != len(bins) or fund_bin in bins or 0 in bins:
        raise MeasureError(f"harmonic bins {bins} collide")
    spec = np.abs(np.fft.rfft(x - x.mean())) ** 2
    p_fund = spec[fund_bin]
    if p_fund <= 0:
        raise MeasureError("no fundamental")
    p_harm = sum(spec[b] for b in bins)
    if p_harm <= 0:
        return -400.0
    return float(10.0 * math.log10(p_harm / p_fund))


def settle_time(t, y, t0, rel_tol=0.01, final_share=0.05):
    """Time after t0 from which y stays within rel_tol of its final value (the mean of the last
    final_share of the record, by time). Never negative: 0 when y is settled already at t0.
    Returns (t_settle, final)."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if not t[0] <= t0 < t[-1]:
        raise MeasureError(f"t0 = {t0:.4g} s lies outside the record {t[0]:.4g}..{t[-1]:.4g} s")
    tail = t >= t[-1] - final_share * (t[-1] - t[0])
    final = float(np.mean(y[tail]))
    if final == 0:
        raise MeasureError("the final value is zero")
    after = t >= t0
    tt, yy = t[after], y[after]
    out = np.abs(yy - final) > rel_tol * abs(final)
    if not out.any():
        return 0.0, final
    last = np.nonzero(out)[0][-1]
    if last == tt.size - 1:
        raise MeasureError("never settles inside the record")
    return float(tt[last + 1] - t0), final


def mean_between(t, y, t1, t2):
    """Time average of y over [t1, t2] (trapezoids on the simulator's own points)."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if not t[0] <= t1 < t2 <= t[-1]:
        raise MeasureError(f"window {t1:.4g}..{t2:.4g} s lies outside the record")
    grid = np.concatenate(([t1], t[(t > t1) & (t < t2)], [t2]))
    vals = np.interp(grid, t, y)
    return float(np.sum((vals[1:] + vals[:-1]) * np.diff(grid)) / 2.0 / (t2 - t1))


# ==============================================================================================
# SPICE netlists
# ==============================================================================================

def netlist_lines(text):
    """Lines of a SPICE text as word lists, continuations joined, comments and .control dropped."""
    lines, control = [], False
    for raw in text.splitlines():
        ln = raw.strip()
        if not ln or ln.startswith("*"):
            continue
        if ln.lower().startswith(".control"):
            control = True
        elif ln.lower().startswith(".endc"):
            control = False
        elif not control:
            if ln.startswith("+") and lines:
                lines[-1] += ln[1:].split()
            else:
                lines.append(ln.split())
    return lines


def split_subckts(lines):
    """({name: (ports, instance lines)}, top-level lines) of a netlist's word lists."""
    cells, top, inside = {}, [], None
    for words in lines:
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower()
            cells[inside] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif head.startswith(".ends"):
            inside = None
        elif inside:
            cells[inside][1].append(words)
        else:
            top.append(words)
    return cells, top
