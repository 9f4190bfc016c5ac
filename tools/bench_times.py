#!/usr/bin/env python3
# usage: bench_times.py BUILD_SIGNOFF_FOLDER

import os
import sys


class TimesError(Exception):
    pass


def run_seconds(folder):
    """Seconds of one run folder (deck and post, or command)."""
    total, found = 0.0, False
    for log in ("run.log", "post.log", "command.log"):
        path = os.path.join(folder, log)
        if os.path.exists(path):
            if not os.path.exists(path + ".cmd"):
                raise TimesError(f"{path} has no {log}.cmd beside it")
            total += os.path.getmtime(path) - os.path.getmtime(path + ".cmd")
            found = True
    if not found:
        raise TimesError(f"{folder}: no run.log or command.log")
    return total


def bench_times(spec):
    """{bench: (runs, total seconds, longest run)} of one configuration's spec folder."""
    times = {}
    for bench in sorted(os.listdir(spec)):
        folder = os.path.join(spec, bench)
        if not os.path.isdir(folder):
            continue
        runs = [run_seconds(os.path.join(folder, run)) for run in sorted(os.listdir(folder))
                if os.path.isdir(os.path.join(folder, run))]
        if runs:
            times[bench] = (len(runs), sum(runs), max(runs))
    return times


def fault_times(config_folder):
    """{fault: (runs, total seconds, longest run)} of a configuration's planted-fault reruns."""
    faults = os.path.join(config_folder, "faults")
    found = {}
    if not os.path.isdir(faults):
        return found
    for fault in sorted(os.listdir(faults)):
        spec = os.path.join(faults, fault, "run", "spec")
        if not os.path.isdir(spec):
            # a layout fault stops at LVS and simulates nothing
            if not os.path.exists(os.path.join(faults, fault, "run.log")):
                raise TimesError(f"fault {fault}: neither a run/spec folder nor a run.log")
            found[fault] = (0, 0.0, 0.0)
            continue
        times = bench_times(spec)
        if not times:
            raise TimesError(f"fault {fault}: no bench run")
        found[fault] = (sum(t[0] for t in times.values()), sum(t[1] for t in times.values()),
                        max(t[2] for t in times.values()))
    return found


def main(root):
    configs = sorted(name for name in os.listdir(root) if os.path.isdir(os.path.join(root, name, "spec"))
                     and ".sim." not in name)
    if not configs:
        raise TimesError(f"no signoff run under {root}")
    whole = 0.0
    for config in configs:
        times = bench_times(os.path.join(root, config, "spec"))
        if not times:
            raise TimesError(f"{config}: no bench run")
        faults = fault_times(os.path.join(root, config))
        print(f"{config}: bench, runs, total s, longest run s")
        for bench, (runs, total, longest) in times.items():
            print(f"  {bench:12s} {runs:4d} {total:9.1f} {longest:9.1f}")
        for fault, (runs, total, longest) in faults.items():
            print(f"  fault {fault}: {runs} runs, {total:.1f} s, longest {longest:.1f} s")
        total = sum(t[1] for t in times.values()) + sum(t[1] for t in faults.values())
        runs = sum(t[0] for t in times.values()) + sum(t[0] for t in faults.values())
        print(f"  {'all':12s} {runs:4d} {total:9.1f}")
        whole += total
    print(f"simulation time of the whole run, one core: {whole:.1f} s")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    except (TimesError, OSError) as error:
        print(f"bench_times: error: {error}")
        sys.exit(1)
