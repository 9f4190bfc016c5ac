#!/usr/bin/env python3
# usage: python3 benches/measure.py BENCH [FILE]; FILE defaults to BENCH.txt in $SIGNOFF_DIR

import math
import os
import sys


class MeasureError(Exception):
    """A figure that can't be taken: the run that asked for it must fail."""


# waveforms
def load(path):
    """{name: [values]} from a wrdata file whose first line names the columns; the first column is time."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: no waveform in it")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names {names}")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(words)[:80]}") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    columns["time"] = time
    return columns


def need(wave, *names):
    missing = [name for name in names if name not in wave]
    if missing:
        raise MeasureError(f"no column {', '.join(missing)} in the waveform")
    return [wave[name] for name in names]


# primitives
def crossings(time, values, level, edge):
    """Times where values cross level going up ('rise') or down ('fall'), linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(edge)
    found = []
    for i in range(1, len(time)):
        a, b = values[i - 1], values[i]
        if (edge == "rise" and a < level <= b) or (edge == "fall" and a > level >= b):
            found.append(time[i - 1] + (level - a) * (time[i] - time[i - 1]) / (b - a))
    return found


def first_crossing(time, values, level, edge, after, what):
    for moment in crossings(time, values, level, edge):
        if moment >= after:
            return moment
    raise MeasureError(f"{what}: no {edge} through {level:.4g} after {after * 1e9:.3f} ns")


def value_at(time, values, moment):
    """Linear interpolation at a moment inside the record."""
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment * 1e9:.3f} ns lies outside the record")
    lo, hi = 0, len(time) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if time[mid] <= moment:
            lo = mid
        else:
            hi = mid
    if time[hi] == time[lo]:
        return values[hi]
    return values[lo] + (values[hi] - values[lo]) * (moment - time[lo]) / (time[hi] - time[lo])


def window(time, values, start, stop):
    """The samples inside [start, stop]."""
    picked = [v for t, v in zip(time, values) if start <= t <= stop]
    if not picked:
        raise MeasureError(f"no sample between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return picked


def integral(time, values, start, stop):
    """Trapezoidal integral of values over [start, stop]."""
    if stop <= start:
        raise MeasureError("an integral over an empty interval")
    total = 0.0
    for i in range(1, len(time)):
        a, b = max(time[i - 1], start), min(time[i], stop)
        if b > a:
            total += (b - a) * (value_at(time, values, a) + value_at(time, values, b)) / 2
    return total


def count_edges(time, values, level):
    return len(crossings(time, values, level, "rise"))


def worst(figures, key):
    """The worst of several events' figures: the largest key(figure). Keys that tie keep the first."""
    if not figures:
        raise MeasureError("no event to pick a worst from")
    return max(figures, key=key)


def worst_inside(values, low, high):
    """Of values that must lie in [low, high], the one closest to leaving (or farthest outside)."""
    return worst(values, key=lambda value: max(low - value, value - high))


# one quench event
def quench_event(wave, photon, limit):
    """Figures of the event started by a photon at time photon, using samples before limit."""
    time, cat, qg = need(wave, "time", "cat", "qg")
    rest = value_at(time, cat, photon - 20e-12)
    if rest <= 0.5:
        raise MeasureError(f"CAT rests at {rest:.3f} V before the photon at {photon * 1e9:.3f} ns")
    crossing = first_crossing(time, cat, rest - 0.2, "fall", photon, "200 mV crossing")
    high = first_crossing(time, cat, 0.9 * rest, "fall", photon, "CAT 90 %")
    low = first_crossing(time, cat, 0.1 * rest, "fall", high, "CAT 10 %")
    start = first_crossing(time, cat, 0.1 * rest, "rise", low, "start of recharge")
    done = first_crossing(time, cat, 0.9 * rest, "rise", start, "CAT back at 90 %")
    if done > limit:
        raise MeasureError(f"the event at {photon * 1e9:.3f} ns runs into the next one")
    qg_rest = value_at(time, qg, photon - 20e-12)
    qg_peak = max(window(time, qg, photon, low + 1e-9))
    if qg_peak - qg_rest < 0.5:
        raise MeasureError(f"QG moved only {qg_peak - qg_rest:.3f} V: no kick")
    kicked = first_crossing(time, qg, (qg_rest + qg_peak) / 2, "rise", photon, "QG half swing")
    event = {
        "photon": photon, "rest": rest, "crossing": crossing, "start": start, "done": done,
        "fall_ps": (low - high) * 1e12,
        "reaction_ps": (kicked - crossing) * 1e12,
        "recharge_ps": (done - start) * 1e12,
        "dead_ns": (start - crossing) * 1e9,
        "qg_peak_v": qg_peak,
    }
    if "iav" in wave:
        event["charge_pc"] = integral(time, wave["iav"], photon, start) * 1e12
    if "i6" in wave:
        event["q6_pc"] = integral(time, wave["i6"], photon, min(limit, done + 2e-9)) * 1e12
    if "pulse" in wave and "vpb" in wave:
        # rearm: PULSE falls when the event latch clears, after the restore and the QG clamp opened
        rearm = first_crossing(time, wave["pulse"], max(wave["pulse"]) / 2, "fall", start, "rearm (PULSE)")
        if rearm > limit:
            raise MeasureError(f"the event at {photon * 1e9:.3f} ns does not rearm before the next one")
        event["rearm"] = rearm
        event["qg_rearm_mv"] = abs(value_at(time, qg, rearm) - value_at(time, wave["vpb"], rearm)) * 1e3
    return event


def photons(wave):
    time, ph = need(wave, "time", "ph")
    found = crossings(time, ph, 0.5, "rise")
    if not found:
        raise MeasureError("no photon in the record")
    return found


def events(wave):
    moments = photons(wave)
    return [quench_event(wave, photon, limit)
            for photon, limit in zip(moments, moments[1:] + [wave["time"][-1]])]


def pulses(wave):
    time, pulse = need(wave, "time", "pulse")
    return count_edges(time, pulse, max(pulse) / 2) if max(pulse) > 0.9 else 0


# benches
def quench(wave):
    found = events(wave)
    figures = {
        "fall_ps": worst(found, key=lambda e: e["fall_ps"])["fall_ps"],
        "reaction_ps": worst(found, key=lambda e: e["reaction_ps"])["reaction_ps"],
        "recharge_ps": worst(found, key=lambda e: e["recharge_ps"])["recharge_ps"],
        "dead_ns": worst_inside([e["dead_ns"] for e in found], 5.0, 10.0),
        "pulses": pulses(wave),
        "charge_pc": worst(found, key=lambda e: e["charge_pc"])["charge_pc"],
        "qg_rearm_mv": worst(found, key=lambda e: e["qg_rearm_mv"])["qg_rearm_mv"],
        "qg_min_v": min(need(wave, "qg")[0]),
        "q6_pc": worst(found, key=lambda e: e["q6_pc"])["q6_pc"],
    }
    for number, event in enumerate(found, start=1):
        for name in ("fall_ps", "reaction_ps", "recharge_ps", "dead_ns", "charge_pc", "qg_rearm_mv"):
            figures[f"{name[:-3] if name.endswith(('_ps', '_ns', '_pc', '_mv')) else name}{number}_{name[-2:]}"] = event[name]
    return figures


def power(wave):
    """Mean power from each rail over four whole periods of the photon train, after the first."""
    time = wave["time"]
    moments = photons(wave)
    if len(moments) < 6:
        raise MeasureError(f"{len(moments)} photons: the power needs six (one to settle, four whole periods)")
    start, stop = moments[1] - 1e-9, moments[5] - 1e-9
    figures = {}
    for rail in ("p6", "p3", "p18"):
        figures[rail] = integral(time, need(wave, rail)[0], start, stop) / (stop - start) * 1e3
    figures = {"total_mw": sum(figures.values()), **figures}
    for pin in ("ibc", "ibdt"):
        figures[f"{pin}_ua"] = integral(time, need(wave, pin)[0], start, stop) / (stop - start) * 1e6
    figures["rate_mcps"] = (len(moments) - 1) / (moments[-1] - moments[0]) * 1e-6
    found = [quench_event(wave, photon, limit) for photon, limit in zip(moments, moments[1:] + [time[-1]])]
    figures["fall_ps"] = worst(found, key=lambda e: e["fall_ps"])["fall_ps"]
    return figures


def burst(wave):
    """PULSE's rising edges over the record, and the largest avalanche charge that one photon set off
    (integrated from each photon to the next, or to the end)."""
    time, iav = need(wave, "time", "iav")
    moments = photons(wave)
    charges = [integral(time, iav, start, stop) * 1e12
               for start, stop in zip(moments, moments[1:] + [time[-1]])]
    return {"pulses": pulses(wave), "photons": len(moments), "charge_pc": max(charges)}


def prodtest(wave):
    """The sequencer's latched count and pass flag, read from its bridged outputs at the end of the
    record (each bit against half its swing), and the pulls and pulses seen on the wires."""
    time, done, pulse, tpull = need(wave, "time", "done", "pulse", "tpull")
    high = max(max(pulse), max(tpull)) / 2
    if high < 0.4:
        raise MeasureError("no logic swing on PULSE or TPULL")
    if done[-1] < high:
        raise MeasureError("the sequencer never raised DONE")
    bits = need(wave, "c4", "c3", "c2", "c1", "c0")
    count = sum(16 >> k for k, bit in enumerate(bits) if bit[-1] > high)
    return {"count": count, "pass": 1 if need(wave, "pass")[0][-1] > high else 0,
            "pulls": count_edges(time, tpull, high), "pulses": count_edges(time, pulse, high)}


def idle(wave, settle=5e-9):
    """SENSE - VRST and QG - VPB at the end of a long armed idle (the threshold's and the prebias's
    offsets after it), and settle after ARM3 first rises (just after arming), in mV; and whether
    anything fired."""
    time, sense, vrst, qg, vpb, arm3 = need(wave, "time", "sense", "vrst", "qg", "vpb", "arm3")
    if max(arm3) < 1.0:
        raise MeasureError("ARM3 never rises: the pixel does not arm")
    armed = first_crossing(time, arm3, max(arm3) / 2, "rise", time[0], "arming (ARM3)")
    reference = armed + settle
    if time[-1] < 100 * reference:
        raise MeasureError(f"the record ends at {time[-1] * 1e9:.1f} ns: no idle time in it")

    def offset(a, b, moment):
        return (value_at(time, a, moment) - value_at(time, b, moment)) * 1e3

    end = time[-1]
    return {"sense_end_mv": offset(sense, vrst, end), "qg_end_mv": offset(qg, vpb, end),
            "sense_start_mv": offset(sense, vrst, reference), "qg_start_mv": offset(qg, vpb, reference),
            "armed_ns": armed * 1e9, "idle_ms": (end - reference) * 1e3, "pulses": pulses(wave)}


BENCHES = {"quench": quench, "power": power, "burst": burst, "sweep": burst, "prodtest": prodtest, "idle": idle}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}} [FILE]", file=sys.stderr)
        return 2
    path = argv[2] if len(argv) == 3 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{argv[1]}.txt")
    try:
        figures = BENCHES[argv[1]](load(path))
    except MeasureError as error:
        print(f"measure {argv[1]}: error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
