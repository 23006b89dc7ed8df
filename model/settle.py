"""Kick settling as top_fast and top_lp measure it (benches/kicks.inc and
kick_loop.inc): against the static vref before the first kick, over every
kick."""

import numpy as np


class SettleError(Exception):
    pass


def static_vref(time, vref, first_kick):
    """Mean of vref from half the time before the first kick to 5 ns before it."""
    window = (time >= first_kick/2) & (time <= first_kick - 5e-9)
    if window.sum() < 2:
        raise SettleError("too few samples before the first kick")
    return float(np.mean(vref[window]))


def kick_settle(time, vref, plate, start, tref, static, step, tolerance=1e-3):
    """Time from the switch edge at start until vref stays within tolerance
    of static, bounded above by one maximum step: the last sample outside
    the band within the vref phase, plus step. The plate must have gone from
    ground to vref and vref must have dipped at least 10 mV, or there was
    no kick to judge. kick_loop.inc asks the filled plate to be within 2 mV
    of the static vref; here it must be within 10%, which is the same test
    wherever vref has settled and still judges a kick that rings through the
    whole phase."""
    window = (time >= start) & (time <= start + tref)
    if window.sum() < 2:
        raise SettleError(f"no samples in the kick at {start*1e9:.1f} ns")
    before = (time >= start - 2e-9) & (time <= start)
    filled = (time >= start + tref - 3e-9) & (time <= start + tref - 1e-9)
    if not before.any() or not filled.any():
        raise SettleError(f"no plate samples around the kick at {start*1e9:.1f} ns")
    plate_low = float(np.max(np.abs(plate[before])))
    plate_high = float(np.min(plate[filled]))
    dip = static - float(np.min(vref[window]))
    if plate_low >= 5e-3 or plate_high <= 0.9*static or dip < 10e-3:
        raise SettleError(f"kick at {start*1e9:.1f} ns moved vref by {dip*1e3:.2f} mV and the plate"
                          f" from {plate_low:.4f} to {plate_high:.4f} V")
    late = window & (np.abs(vref - static) > tolerance)
    if not late.any():
        raise SettleError(f"vref never left the {tolerance*1e3:g} mV band in the kick at {start*1e9:.1f} ns")
    return float(np.max(time[late])) + step - start


def judged_kicks(count):
    """Indices of the kicks that the settling benches judge: every one."""
    if count < 1:
        raise SettleError(f"{count} kicks to judge")
    return list(range(count))


def worst_settle(time, vref, plate, tstart, tper, tref, count, step):
    """Worst settling over the judged kicks, and each of them."""
    time = np.asarray(time, float)
    vref = np.asarray(vref, float)
    plate = np.asarray(plate, float)
    if not (len(time) == len(vref) == len(plate)) or len(time) < 2:
        raise SettleError("time, vref and plate differ in length or are empty")
    if np.any(np.diff(time) <= 0) or not np.all(np.isfinite(vref)):
        raise SettleError("time does not rise, or vref is not finite")
    if time[-1] < tstart + (count - 1)*tper + tref:
        raise SettleError("the waveform ends before the last kick's vref phase")
    static = static_vref(time, vref, tstart)
    each = [kick_settle(time, vref, plate, tstart + index*tper, tref, static, step)
            for index in judged_kicks(count)]
    return max(each), each, static


def extrema(time, vref, start, tref, static, count=4):
    """The first extrema of vref about static after start, in turn a dip
    and a peak (V, signed), for comparing two rings lobe by lobe."""
    window = (time >= start) & (time <= start + tref)
    error = np.asarray(vref, float)[window] - static
    if len(error) < 3:
        raise SettleError(f"no samples in the kick at {start*1e9:.1f} ns")
    found = []
    sign = -1
    index = 0
    while len(found) < count and index < len(error):
        # the next lobe of this sign starts where the error takes that sign
        lobe = np.nonzero(sign*error[index:] > 0)[0]
        if not len(lobe):
            break
        begin = index + lobe[0]
        other = np.nonzero(sign*error[begin:] <= 0)[0]
        end = begin + other[0] if len(other) else len(error)
        found.append(float(error[begin + np.argmax(sign*error[begin:end])]))
        index = end
        sign = -sign
    return found
