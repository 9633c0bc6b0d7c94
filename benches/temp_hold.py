"""Margin of a band picked at one temperature and held at another, from benches/temp_hold.sp."""

import math
import os
import sys

TABLE = "temp_hold_table.txt"
COLUMNS = ("temp_c", "band", "vmid_v", "f_vmid_hz", "f_0v5_hz", "f_1v3_hz")
TEMPS = (-40, 27, 125)
RATIOS = (8, 12, 16)
REFERENCE_HZ = 50e6
BANDS = 32


class HoldError(Exception):
    pass


# reading the table

def whole(value, allowed, what, path):
    if value != round(value) or round(value) not in allowed:
        raise HoldError(f"{path}: {what} {value} is not one of {list(allowed)}")
    return int(round(value))


def read_table(path):
    """{(temp, band): (f at vmid, f at 0.5 V, f at 1.3 V)} from ngspice's print of COLUMNS."""
    if not os.path.isfile(path):
        raise HoldError(f"missing {path}")
    rows = {}
    header = False
    with open(path) as handle:
        for line in handle:
            parts = line.split()
            if parts[:1] == ["Index"]:
                if parts[1:] != list(COLUMNS):
                    raise HoldError(f"{path}: unexpected columns '{line.strip()}'")
                header = True
                continue
            if not parts or not parts[0].isdigit():
                continue
            if len(parts) != len(COLUMNS) + 1 or int(parts[0]) != len(rows):
                raise HoldError(f"{path}: unexpected row '{line.strip()}'")
            try:
                values = [float(part) for part in parts[1:]]
            except ValueError:
                raise HoldError(f"{path}: unreadable row '{line.strip()}'") from None
            if not all(math.isfinite(value) for value in values):
                raise HoldError(f"{path}: a value is not finite in '{line.strip()}'")
            if min(values[3:]) <= 0:
                raise HoldError(f"{path}: a frequency is not positive in '{line.strip()}'")
            key = (whole(values[0], TEMPS, "temperature", path), whole(values[1], range(BANDS), "band", path))
            if key in rows:
                raise HoldError(f"{path}: band {key[1]} at {key[0]} C appears twice")
            rows[key] = tuple(values[3:])
    if not header or not rows:
        raise HoldError(f"{path}: no table")
    return rows


def check_order(rows):
    for temp in TEMPS:
        bands = sorted(band for (at, band) in rows if at == temp)
        for lower, higher in zip(bands, bands[1:]):
            if rows[(temp, higher)][0] >= rows[(temp, lower)][0]:
                raise HoldError(f"band {higher} is not slower than band {lower} at vmid at {temp} C")


# the logic's band search

def pick(rows, temp, ratio):
    """The nearer of the pair that brackets N*50 MHz at vmid, as the logic's search ends."""
    target = ratio * REFERENCE_HZ
    f_vmid = {band: values[0] for (at, band), values in rows.items() if at == temp}
    if 0 in f_vmid and f_vmid[0] < target:
        return 0
    if BANDS - 1 in f_vmid and f_vmid[BANDS - 1] >= target:
        return BANDS - 1
    for band in sorted(f_vmid):
        if band + 1 in f_vmid and f_vmid[band] >= target > f_vmid[band + 1]:
            # A tie goes to the lower code; counts of real frequencies do not tie.
            if abs(f_vmid[band] - target) <= abs(f_vmid[band + 1] - target):
                return band
            return band + 1
    raise HoldError(f"no bracketing pair for N = {ratio} at {temp} C in the table")


def margin_pct(rows, band, temp, ratio):
    target = ratio * REFERENCE_HZ
    if (temp, band) not in rows:
        raise HoldError(f"band {band} has no row at {temp} C")
    _, f_low, f_high = rows[(temp, band)]
    return 100 * min((target - f_low) / target, (f_high - target) / target)


def summarize(rows):
    check_order(rows)
    figures = {}
    worst = None
    for ratio in RATIOS:
        for cal in TEMPS:
            band = pick(rows, cal, ratio)
            figures[f"pick_n{ratio}_{temp_name(cal)}"] = band
            for hold in TEMPS:
                margin = margin_pct(rows, band, hold, ratio)
                if worst is None or margin < worst[0]:
                    worst = (margin, ratio, cal, hold, band)
    margin, ratio, cal, hold, band = worst
    return {
        "margin_min_pct": margin,
        "worst_ratio": ratio,
        "worst_cal_temp_c": cal,
        "worst_hold_temp_c": hold,
        "worst_band": band,
        **figures,
    }


def temp_name(temp):
    return f"m{-temp}c" if temp < 0 else f"{temp}c"


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), TABLE)
    try:
        figures = summarize(read_table(path))
    except HoldError as error:
        print(f"temp_hold: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
