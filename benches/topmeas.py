#!/usr/bin/env python3
"""Figures of the whole-circuit bench `top`, from the waveforms that benches/top.sp writes.

Run by signoff after each run of top.sp (post = ...), in the project's root, with SIGNOFF_DIR set;
reads $SIGNOFF_DIR/top.dat (ngspice wrdata with one time column and the named vectors vout, vin,
vref, tap, ck, cal, p1, skip, ipin (the VIN-pin current) and iload (A), plus optional
trim4..trim0 and cmp for the calibration log) and the CPU time that ngspice wrote in
$SIGNOFF_DIR/run.log, and prints:

  cycles_to_window  CK periods (CK of gb_osc, counted whether or not the pump fires) from the first
                    CK rising edge to the moment after which the logic has calibrated (CAL has
                    fallen) and VOUT stays inside 0.90 V +-45 mV to the end of the run.
  vout_dev_mv       largest |VOUT - 0.90 V| from the first moment after CAL falls at which VOUT is
                    inside the window, to the end: every later excursion counts.
  eff_pct           load power over VIN-pin power in steady regulation, over whole pulse-skip periods
                    (SKIP rise to SKIP rise): from the later of CAL's last fall and window entry, the
                    first SKIP rise ends the recovery, one whole period is let settle, and at least
                    MIN_PERIODS whole periods to the run's last SKIP rise are averaged. Load power is
                    the sink's current times VOUT; the energy on the 100 pF is not counted.
  iin_ua            average VIN-pin current over the same whole pulse-skip periods.
                    Where fewer whole periods were run, VOUT ends outside the window or CAL is high
                    at the end, these two are not printed and a line says why, so the rows that
                    judge them fail.
  tap_trip_mv       |TAP - VREF| at the first trip, midway between the last low and the first high
                    strobe before CAL rises (the comparator's threshold at mid code, to a half
                    step); tap_trip_signed_mv keeps its sign.
  vin_dip_mv        worst fall of VIN within half a CK period of a pump cycle's start, after CAL
                    has fallen, against VIN a twentieth of a period before that start.
  cpu_s_per_period  ngspice's CPU time over the CK periods run.

Anything else it cannot decide (a missing file or column, an unparsed number, no CK, no
calibration, no pump cycle after it, no CPU time in the log) stops it with a non-zero exit and a
reason: a figure is never made up.
"""
import os
import sys

TARGET = 0.90
HALF_WINDOW = 0.045
SETTLE_PERIODS = 1     # whole pulse-skip periods let pass after the recovery
MIN_PERIODS = 6        # whole pulse-skip periods that efficiency and input current need


class MeasureError(Exception):
    """The waveforms do not allow the figure to be decided."""


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as f:
        header = f.readline().split()
        if not header:
            raise MeasureError(f"{path} is empty")
        cols = {name: [] for name in header}
        for n, line in enumerate(f, start=2):
            parts = line.split()
            if len(parts) != len(header):
                raise MeasureError(f"{path} line {n}: {len(parts)} fields, {len(header)} expected")
            try:
                vals = [float(p) for p in parts]
            except ValueError:
                raise MeasureError(f"{path} line {n}: a field is not a number")
            for name, v in zip(header, vals):
                cols[name].append(v)
    if len(cols[header[0]]) < 2:
        raise MeasureError(f"{path} has fewer than two samples")
    return cols


def column(cols, name):
    for key in cols:
        if key.lower() == name.lower():
            return cols[key]
    raise MeasureError(f"no column {name} in the waveforms")


def crossings(t, v, ref, rising):
    """Times where v crosses ref (a list of the same length, or a number), rising or falling,
    by linear interpolation between samples."""
    if len(t) != len(v):
        raise MeasureError("time and signal lengths differ")
    refs = ref if isinstance(ref, list) else [ref] * len(v)
    out = []
    for i in range(1, len(t)):
        a = v[i - 1] - refs[i - 1]
        b = v[i] - refs[i]
        if (rising and a < 0 <= b) or (not rising and a >= 0 > b):
            frac = a / (a - b) if a != b else 0.0
            out.append(t[i - 1] + frac * (t[i] - t[i - 1]))
    return out


def periods_until(edges, t_end):
    """CK periods counted up to t_end: the rising edges at or before it."""
    return sum(1 for e in edges if e <= t_end)


def window_for_good(t, v, t_from, lo, hi):
    """The moment at or after t_from after which v stays inside [lo, hi] to the end, or None."""
    if not (lo <= v[-1] <= hi):
        return None
    t_in = None
    for i in range(len(t) - 1, -1, -1):
        if not (lo <= v[i] <= hi):
            # entry between sample i and i+1, by interpolation onto the edge it crossed
            edge = lo if v[i] < lo else hi
            frac = (edge - v[i]) / (v[i + 1] - v[i])
            t_in = t[i] + frac * (t[i + 1] - t[i])
            break
    if t_in is None:
        t_in = t[0]
    return max(t_in, t_from)


def first_inside(t, v, t_from, lo, hi):
    for ti, vi in zip(t, v):
        if ti >= t_from and lo <= vi <= hi:
            return ti
    return None


def max_deviation(t, v, t_from, target):
    devs = [abs(vi - target) for ti, vi in zip(t, v) if ti >= t_from]
    if not devs:
        raise MeasureError("no samples after the start of the deviation measurement")
    return max(devs)


def value_at(t, y, x):
    """y at time x, by linear interpolation."""
    if not t[0] <= x <= t[-1]:
        raise MeasureError("a time beyond the waveforms")
    for i in range(1, len(t)):
        if t[i] >= x:
            f = (x - t[i - 1]) / (t[i] - t[i - 1]) if t[i] != t[i - 1] else 0.0
            return y[i - 1] + f * (y[i] - y[i - 1])
    return y[-1]


def average(t, y, ta, tb):
    """Time average of y over [ta, tb], trapezoidal on the samples inside plus the interpolated ends."""
    if tb <= ta:
        raise MeasureError("empty averaging interval")
    at = lambda x: value_at(t, y, x)
    pts = [(ta, at(ta))] + [(ti, yi) for ti, yi in zip(t, y) if ta < ti < tb] + [(tb, at(tb))]
    area = sum((pts[k][0] - pts[k - 1][0]) * (pts[k][1] + pts[k - 1][1]) / 2 for k in range(1, len(pts)))
    return area / (tb - ta)


def first_trip(t, ck, half_vin, cal, half_rail, tap, vref):
    """TAP - VREF midway between the strobes (CK rising) of the last low and the first high decision
    before CAL first rises; the first trip is two high decisions, so these are the third and second
    strobes before CAL."""
    cal_up = crossings(t, cal, half_rail, rising=True)
    if not cal_up:
        raise MeasureError("CAL never rose")
    strobes = [s for s in crossings(t, ck, half_vin, rising=True) if s < cal_up[0]]
    if len(strobes) < 3:
        raise MeasureError("fewer than three strobes before the first trip")
    low, high = strobes[-3], strobes[-2]
    err = lambda x: value_at(t, tap, x) - value_at(t, vref, x)
    return 0.5 * (err(low) + err(high))


def worst_dip(t, vin, starts, ck_up):
    """Largest fall of VIN in the half period after each pump cycle's start."""
    if len(ck_up) < 3 or not starts:
        raise MeasureError("no CK period or pump cycle to take the VIN dip over")
    gaps = sorted(b - a for a, b in zip(ck_up, ck_up[1:]))
    period = gaps[len(gaps) // 2]
    worst = 0.0
    for s in starts:
        before = value_at(t, vin, max(t[0], s - period / 20))
        end = min(s + period / 2, t[-1])
        inside = [v for ti, v in zip(t, vin) if s <= ti <= end] + [value_at(t, vin, end)]
        worst = max(worst, before - min(inside))
    return worst


def cpu_seconds(log_path):
    """The last 'Total analysis time (seconds) = X' that ngspice's rusage wrote."""
    if not os.path.isfile(log_path):
        raise MeasureError(f"no log {log_path}")
    found = None
    with open(log_path, errors="replace") as f:
        for line in f:
            if line.startswith("Total analysis time (seconds)"):
                try:
                    found = float(line.split("=")[1])
                except (IndexError, ValueError):
                    raise MeasureError(f"unparsed CPU time line: {line.strip()}")
    if found is None:
        raise MeasureError("no CPU time in the log")
    return found


def steady_periods(t, vout, cal, skip, t_good):
    """Boundaries of the whole pulse-skip periods in steady regulation (SKIP rises), or a reason
    why there are not enough of them."""
    half_rail = [0.5 * x for x in vout]
    cal_up = crossings(t, cal, half_rail, rising=True)
    cal_down = crossings(t, cal, half_rail, rising=False)
    if not cal_down or cal_up[-1] > cal_down[-1]:
        return None, "CAL is high at the end of the run"
    if t_good is None:
        return None, "VOUT ends outside the window"
    t_from = max(cal_down[-1], t_good)
    rises = [x for x in crossings(t, skip, half_rail, rising=True) if x > t_from]
    bounds = rises[SETTLE_PERIODS:]
    if len(bounds) - 1 < MIN_PERIODS:
        return None, (f"{max(len(bounds) - 1, 0)} whole pulse-skip periods in steady regulation, "
                      f"{MIN_PERIODS} needed")
    return bounds, None


def figures(cols, iload):
    t = column(cols, "time")
    vout = column(cols, "vout")
    vin = column(cols, "vin")
    ck = column(cols, "ck")
    cal = column(cols, "cal")
    p1 = column(cols, "p1")
    iin = column(cols, "ipin")
    half_vin = [0.5 * x for x in vin]
    half_rail = [0.5 * x for x in vout]

    ck_up = crossings(t, ck, half_vin, rising=True)
    if len(ck_up) < 2:
        raise MeasureError("CK never ran (fewer than two rising edges)")
    cal_up = crossings(t, cal, half_rail, rising=True)
    cal_down = crossings(t, cal, half_rail, rising=False)
    cal_down = [x for x in cal_down if cal_up and x > cal_up[0]]
    if not cal_down:
        raise MeasureError(f"not calibrated: CAL did not rise and fall within {len(ck_up)} CK periods")
    t_cal = cal_down[0]
    lo, hi = TARGET - HALF_WINDOW, TARGET + HALF_WINDOW

    t_good = window_for_good(t, vout, t_cal, lo, hi)
    if t_good is None:
        cycles = len(ck_up) + 1      # not inside the window at the end of the run
    else:
        cycles = periods_until(ck_up, t_good)

    t_first = first_inside(t, vout, t_cal, lo, hi)
    dev_from = t_first if t_first is not None else t_cal
    dev_mv = 1000 * max_deviation(t, vout, dev_from, TARGET)

    # pump cycles (P1's first toggle) after calibration and window entry, for the VIN dip
    t_meas = t_good if t_good is not None else t_cal
    fires = [x for x in crossings(t, p1, half_vin, rising=False) if x >= t_meas]
    if not fires:
        raise MeasureError("no pump cycle after calibration and window entry")
    tap_trip = first_trip(t, ck, half_vin, cal, half_rail, column(cols, "tap"), column(cols, "vref"))
    dip = worst_dip(t, vin, fires, ck_up)

    # efficiency and input current over whole pulse-skip periods in steady regulation
    bounds, why = steady_periods(t, vout, cal, column(cols, "skip"), t_good)
    steady = {}
    if bounds:
        ta, tb = bounds[0], bounds[-1]
        p_in = average(t, [a * b for a, b in zip(vin, iin)], ta, tb)
        if p_in <= 0:
            raise MeasureError("VIN-pin power is not positive")
        steady = {
            "eff_pct": 100 * iload * average(t, vout, ta, tb) / p_in,
            "iin_ua": 1e6 * average(t, iin, ta, tb),
            "eff_periods": len(bounds) - 1,
            "eff_span_us": 1e6 * (tb - ta),
        }
    figs = {
        "cycles_to_window": cycles,
        "vout_dev_mv": dev_mv,
        **steady,
        "ck_periods": len(ck_up),
        "t_cal_us": 1e6 * t_cal,
        "tap_trip_mv": 1000 * abs(tap_trip),
        "tap_trip_signed_mv": 1000 * tap_trip,
        "vin_dip_mv": 1000 * dip,
    }
    notes = [] if bounds else [f"topmeas: eff_pct and iin_ua not decided: {why}"]
    return figs, notes


def calibration_log(cols):
    """Lines that show the calibration: the decision at each CK falling edge while CAL is high,
    and the trim code after CAL falls. Only where the bench saved cmp and trim4..trim0."""
    names = {k.lower() for k in cols}
    if not {"cmp", "trim4", "trim3", "trim2", "trim1", "trim0"} <= names:
        return [], None
    t, ck, vin, vout = column(cols, "time"), column(cols, "ck"), column(cols, "vin"), column(cols, "vout")
    cal, cmp_ = column(cols, "cal"), column(cols, "cmp")
    half_vin = [0.5 * x for x in vin]
    decisions = []
    for e in crossings(t, ck, half_vin, rising=False):
        rail = value_at(t, vout, e)
        if value_at(t, cal, e) > rail / 2:
            decisions.append(1 if value_at(t, cmp_, e) > rail / 2 else 0)
    cal_down = crossings(t, cal, [0.5 * x for x in vout], rising=False)
    code = None
    if cal_down:
        te = min(cal_down[-1] + 1e-6, t[-1])
        rail = value_at(t, vout, te)
        code = sum((1 << b) for b in range(5) if value_at(t, column(cols, f"trim{b}"), te) > rail / 2)
    lines = ["topmeas: decisions while CAL was high (settle, then MSB first): "
             + " ".join(str(d) for d in decisions)]
    if code is not None:
        lines.append(f"topmeas: trim after calibration {code:05b}")
    return lines, code


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    try:
        cols = read_wrdata(os.path.join(run_dir, "top.dat"))
        iload = column(cols, "iload")[-1]      # the bench's load current, A
        figs, notes = figures(cols, iload)
        log, code = calibration_log(cols)
        figs["cpu_s_per_period"] = cpu_seconds(os.path.join(run_dir, "run.log")) / figs["ck_periods"]
    except MeasureError as e:
        print(f"topmeas: {e}", file=sys.stderr)
        print(f"topmeas: {e}")
        return 1
    for line in log + notes:
        print(line)
    if code is not None:
        figs["trim_code"] = code
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
