#!/usr/bin/env python3
# usage: python3 benches/stress.py, from the project's root, under signoff (a command bench)

import os
import re
import subprocess
import sys

THICK = {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"}
THIN = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
        "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt"}
DECK = "benches/stress.sp"
TOP = "cells/lamqr_pixel.sp"
MARK = "* @oxide@"


class StressError(Exception):
    pass


def cards(text):
    """SPICE cards with continuation lines joined and comments dropped, in lower case."""
    joined = []
    for line in text.split("\n"):
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise StressError("a continuation line opens the file")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [card.lower() for card in joined]


def subcircuits(text):
    """{name: (ports, [(instance, nodes, model)])} of the .subckt blocks in text."""
    found, current = {}, None
    for card in cards(text):
        words = card.split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = found[words[1]] = (ports, [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            current[1].append(instance(words))
    return found


def instance(words):
    plain = [word for word in words if "=" not in word]
    return plain[0], plain[1:-1], plain[-1]


def devices(top_instances, library):
    """[(path, model, {d, g, s, b: node})] of every kit MOS under the top instances."""
    found = []

    def walk(prefix, nodes_of, instances):
        for name, nodes, model in instances:
            mapped = [nodes_of.get(node, node if node == "0" or not prefix else f"{prefix}.{node}")
                      for node in nodes]
            path = f"{prefix}.{name}" if prefix else name
            if model in THICK or model in THIN:
                if len(mapped) != 4:
                    raise StressError(f"{path}: a MOS with {len(mapped)} nodes")
                found.append((path, model, dict(zip("dgsb", mapped))))
            elif model in library:
                ports, inner = library[model]
                if len(ports) != len(mapped):
                    raise StressError(f"{path}: {len(mapped)} nodes for {model}'s {len(ports)} ports")
                walk(path, dict(zip(ports, mapped)), inner)

    walk("", {}, top_instances)
    return found


def voltage(node):
    """ngspice's vector of a node; ground has none."""
    return "0" if node in ("0", "gnd") else f"v({node})"


def measure_lines(found):
    lines = []
    for k, (path, model, nodes) in enumerate(found):
        for other in "sdb":
            lines.append(f"let ox = vecmax(abs({voltage(nodes['g'])} - {voltage(nodes[other])} + 0*time))")
            lines.append(f'echo "oxide {k} g{other} $&ox"')
    return lines


def figures(log, found):
    """The four figures from ngspice's log; every device must have its three readings."""
    readings = {}
    for match in re.finditer(r"^oxide (\d+) g([sdb]) (\S+)\s*$", log, re.M):
        readings.setdefault(int(match[1]), {})[match[2]] = float(match[3])
    missing = [found[k][0] for k in range(len(found)) if len(readings.get(k, {})) != 3]
    if missing:
        raise StressError(f"no oxide reading for {', '.join(missing[:5])}")
    values = {}
    for name in ("c6a", "c6b", "c3a", "c3b", "c18a", "c18b", "disabled_uw"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
        if not match:
            raise StressError(f"no {name} in the log")
        values[name] = float(match[1])
    worst = {}
    for kind, models in (("oxide_max_v", THICK), ("oxide18_max_v", THIN)):
        picked = [(max(readings[k].values()), found[k][0]) for k in range(len(found)) if found[k][1] in models]
        if not picked:
            raise StressError(f"no device for {kind}")
        worst[kind] = max(picked)
    return {
        "oxide_max_v": worst["oxide_max_v"][0],
        "oxide18_max_v": worst["oxide18_max_v"][0],
        "crowbar_ma": max(values[name] for name in ("c6a", "c6b", "c3a", "c3b", "c18a", "c18b")) * 1e3,
        "disabled_uw": values["disabled_uw"],
    }, {kind: name for kind, (_, name) in worst.items()}


def main():
    root = os.getcwd()
    folder = os.environ.get("SIGNOFF_DIR")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise StressError("run it from signoff: SIGNOFF_DIR, SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")
    deck = open(os.path.join(root, DECK)).read()
    if deck.count(MARK) != 1:
        raise StressError(f"{DECK} must hold the line '{MARK}' once")
    library = subcircuits(open(netlist).read() + "\n" + open(os.path.join(root, TOP)).read())
    top = [instance(card.split()) for card in cards(deck) if card.startswith("x")]
    found = devices(top, library)
    if not found:
        raise StressError("no MOS device found under the deck's instances")
    title, body = deck.split("\n", 1)
    body = re.sub(r"(?m)^\.include\s+(\S+)", lambda m: f".include {os.path.join(root, m[1])}", body)
    body = body.replace(MARK, "\n".join(measure_lines(found)))
    text = f"{title}\n.include {header}\n.include {netlist}\n{body}\n.end\n"
    path = os.path.join(folder, "stress.sp")
    with open(path, "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, "stress.log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.split("\n")
              if re.search(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", line, re.I)]
    if done.returncode != 0 or errors:
        raise StressError(f"ngspice failed (exit {done.returncode}): {'; '.join(errors[:3])}")
    values, names = figures(log, found)
    for kind, name in names.items():
        print(f"# worst {kind[:-2]} device: {name}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (StressError, OSError) as error:
        print(f"stress: error: {error}")
        sys.exit(1)
