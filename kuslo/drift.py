"""Temperature drift after calibration: the band kept at one end of the range, locked at the other."""

import math

BANDS = range(16)
# first guess of the band step at vmid, for the first jump of the band search
STEP_GUESS_GHZ = 0.05
# first guess of the tuning slope, for the first step of a lock search
KVCO_GUESS_GHZ_PER_V = 0.19


class DriftError(ValueError):
    pass


def window(vdd):
    """The vctrl monitor's window: vdd/4 to 3 vdd/4."""
    if not (math.isfinite(vdd) and vdd > 0):
        raise DriftError(f"a supply of {vdd!r} V")
    return vdd / 4, 3 * vdd / 4


def room(vctrl, vdd):
    """Distance in V from a lock point to the nearer edge of the monitor's window, negative outside it."""
    if not math.isfinite(vctrl):
        raise DriftError(f"a lock point of {vctrl!r} V")
    low, high = window(vdd)
    return min(vctrl - low, high - vctrl)


def kept_band(scan, target_ghz):
    """The band nearest the target at vmid, the slower (higher code) one on a tie."""
    if not scan:
        raise DriftError("no band has been run")
    return min(scan, key=lambda band: (abs(scan[band] - target_ghz), -band))


def band_step(scan, band):
    """The larger frequency step at vmid from the band to either neighbour, in GHz."""
    steps = [abs(scan[band] - scan[other]) for other in (band - 1, band + 1) if other in scan]
    if not steps:
        raise DriftError(f"band {band} has no neighbour in the scan")
    return max(steps)


def _guess(scan, target_ghz, codes):
    """A band code where the frequency at vmid should meet the target, from the two scanned codes given."""
    first, second = codes
    slope = (scan[second] - scan[first]) / (second - first)
    if slope >= 0:
        raise DriftError(f"bands {first} and {second} do not get slower with the code")
    return round(first + (target_ghz - scan[first]) / slope)


def next_band(scan, target_ghz, start):
    """The next band to run at vmid, or None once the kept band and its neighbours are known.

    scan maps the band codes run so far to their frequency at vmid in GHz.
    A higher code is slower. The search jumps to where the target should lie,
    then closes in until two adjacent codes bracket it, and asks last for the
    kept band's neighbours, from which the band step is taken.
    """
    if not scan:
        return start
    codes = sorted(scan)
    if any(scan[later] >= scan[earlier] for earlier, later in zip(codes, codes[1:])):
        raise DriftError("the scanned bands do not get slower with the code")
    fast = [band for band in codes if scan[band] >= target_ghz]
    slow = [band for band in codes if scan[band] < target_ghz]
    if fast and slow and min(slow) - max(fast) > 1:
        low, high = max(fast), min(slow)
        return min(max(_guess(scan, target_ghz, (low, high)), low + 1), high - 1)
    if not slow and max(fast) < BANDS[-1]:
        edge = max(fast)
        if len(codes) > 1:
            jump = _guess(scan, target_ghz, codes[-2:]) - edge
        else:
            jump = round((scan[edge] - target_ghz) / STEP_GUESS_GHZ)
        return min(edge + max(jump, 1), BANDS[-1])
    if not fast and min(slow) > BANDS[0]:
        edge = min(slow)
        if len(codes) > 1:
            jump = edge - _guess(scan, target_ghz, codes[:2])
        else:
            jump = round((target_ghz - scan[edge]) / STEP_GUESS_GHZ)
        return max(edge - max(jump, 1), BANDS[0])
    band = kept_band(scan, target_ghz)
    for other in (band, band - 1, band + 1):
        if other in BANDS and other not in scan:
            return other
    return None


def targets(calibrated_ghz, offset_ghz):
    """The frequencies the band must reach at the other temperature, for a band left offset fast and slow.

    A band that ran offset_ghz fast at vmid when it was calibrated locks
    where it runs offset_ghz below its calibrated frequency, and one that ran
    slow where it runs offset_ghz above it. The band's own frequency stands
    for both, shifted by the offset, so its drift carries over.
    """
    if not (math.isfinite(offset_ghz) and offset_ghz >= 0 and math.isfinite(calibrated_ghz)):
        raise DriftError(f"an offset of {offset_ghz!r} GHz about {calibrated_ghz!r} GHz")
    return {"fast": calibrated_ghz - offset_ghz, "slow": calibrated_ghz + offset_ghz}


def next_control(curve, target_ghz, low, high):
    """The next vctrl to run for a target, from the (vctrl, frequency_ghz) points run so far.

    A secant through the two points nearest the target, or one slope guess
    from a lone point, kept within low to high.
    """
    if not curve:
        raise DriftError("a lock search needs a first point")
    if len(curve) == 1:
        (v0, f0), = curve
        guess = v0 + (target_ghz - f0) / KVCO_GUESS_GHZ_PER_V
    else:
        (v0, f0), (v1, f1) = sorted(curve, key=lambda point: abs(point[1] - target_ghz))[:2]
        if f1 == f0:
            raise DriftError(f"the tuning curve is flat between {v0:.3f} and {v1:.3f} V")
        guess = v0 + (target_ghz - f0) * (v1 - v0) / (f1 - f0)
    return min(max(guess, low), high)


def lock_point(curve, target_ghz, low, high, tolerance_ghz):
    """vctrl where the curve reaches the target, and whether it got there inside low to high.

    The two points nearest the target give the answer by a secant, which
    interpolates between them or extrapolates a little past the nearer one,
    so the nearest point must lie within tolerance_ghz of the target. A
    target beyond a point run at low or high gives that end and False, so the
    room read there is an upper bound and the lock point lies further out.
    """
    if len(curve) < 2:
        raise DriftError("a lock point needs two points of the curve")
    nearest = sorted(curve, key=lambda point: abs(point[1] - target_ghz))
    (v0, f0), (v1, f1) = nearest[:2]
    if abs(f0 - target_ghz) <= tolerance_ghz:
        if f1 == f0:
            raise DriftError(f"the tuning curve is flat between {v0:.3f} and {v1:.3f} V")
        return v0 + (target_ghz - f0) * (v1 - v0) / (f1 - f0), True
    for end in (low, high):
        at_end = [f for v, f in curve if abs(v - end) < 1e-9]
        inward = [f for v, f in curve if abs(v - end) >= 1e-9]
        if at_end and inward:
            beyond = at_end[0] - target_ghz
            if beyond * (at_end[0] - sum(inward) / len(inward)) < 0:
                return end, False
    raise DriftError(f"no point within {tolerance_ghz * 1e3:.1f} MHz of {target_ghz:.4f} GHz and no end short of it")
