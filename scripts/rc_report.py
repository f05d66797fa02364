#!/usr/bin/env python3
"""Our own RC netlists (build/rc, from make rc) against signoff's RC extraction.

    rc_report.py FOLDER [CELL ...]

For every cell: resistors, capacitors and total capacitance of both netlists
and of Magic's two passes, and the parse and operating-point times of the
schematic, signoff's netlist and ours, each with its ports on fixed levels
under the sign-off's model cards at tt. The device-by-device comparison of
src_dac is make check-rc's (scripts/array_check.sh). Prints markdown tables
and keeps the runs in FOLDER.
"""

import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
from kit import header  # noqa: E402

CELLS = ["cell_msb", "cell_b8", "cell_b4", "cell_b2", "cell_b1", "drivers_msb", "drivers_b8", "drivers_b4",
         "drivers_b2", "drivers_b1", "bias", "src_dac"]
VIEWS = ["schematic", "signoff", "own"]
JOBS = 3

# port levels of a held state: code high, LOP high, CLK high; src_dac at the
# gate voltage of the schematic's full-scale state
LEVELS = {"OUTP": 3.2, "OUTN": 3.2, "CS": 0.36, "VBS": 1.07, "VBC": 1.435, "VC": 2.64,
          "DP": 1.8, "LOPI": 1.8, "D": 1.8, "CLK": 1.8, "LOP": 1.8, "VDD": 1.8,
          "DN": 0.0, "LONI": 0.0, "LON": 0.0, "VSS": 0.0, "NR": 0.36, "VDDA": 3.3, "G": 1.063}
ARRAY_DRAIN = 0.36


class ReportError(Exception):
    pass


def level(cell, port):
    if cell == "src_dac" and port not in ("G", "VSS"):
        return ARRAY_DRAIN
    if port not in LEVELS:
        raise ReportError("no level for port %s of %s" % (port, cell))
    return LEVELS[port]


def subckt(path, cell):
    """Ports and element lines of .subckt cell, continuations joined."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports = None
    body = []
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", cell]:
            ports = [word for word in words[2:] if "=" not in word]
        elif ports is not None and words and words[0].lower().startswith(".ends"):
            return ports, body
        elif ports is not None and words:
            body.append(words)
    raise ReportError("%s holds no complete .subckt %s" % (path, cell))


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.match(r"^([-+0-9.eE]+)([fpnumk]?)$", text)
    if not match:
        raise ReportError("'%s' is not a number" % text)
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def counts(path, cell):
    """Resistors, capacitors and the total capacitance (fF) of a netlist."""
    _, body = subckt(path, cell)
    resistors = sum(1 for words in body if words[0][0] in "Rr")
    capacitors = [value(words[3]) for words in body if words[0][0] in "Cc"]
    return resistors, len(capacitors), sum(capacitors) * 1e15


def deck(cell, view, netlist, ports):
    lines = ["* %s, %s netlist, one operating point" % (cell, view), header("tt"), ".temp 27", ".option klu",
             ".include %s" % netlist, "Xdut %s %s" % (" ".join(ports), cell)]
    for port in ports:
        if port == "IREF":
            lines.append("Iref VDDA IREF 125u")
        else:
            lines.append("V%s %s 0 %g" % (port, port, level(cell, port)))
    lines += [".control", "rusage all", "op", "rusage all"]
    lines += ["print i(V%s)" % port for port in ports if port != "IREF"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=1800)
    except subprocess.TimeoutExpired:
        raise ReportError("ngspice timed out in %s" % folder)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"(^|[^a-z_])error|singular matrix|no such vector", log, re.I | re.M):
        raise ReportError("ngspice failed in %s (see run.log)" % folder)
    elapsed = [float(text) for text in re.findall(r"^Total elapsed time \(seconds\) = +(\S+)", log, re.M)]
    iterations = re.findall(r"^Total iterations = (\d+)", log, re.M)
    if len(elapsed) != 2 or len(iterations) != 2:
        raise ReportError("no times in %s/run.log" % folder)
    values = {name.lower(): float(number) for name, number in re.findall(r"^(\S+) = (\S+)$", log, re.M)
              if name.startswith(("i(", "v("))}
    return {"parse": elapsed[0], "op": elapsed[1] - elapsed[0], "iterations": int(iterations[1]), "values": values}


def lvs_netlist(cell):
    return ROOT / "build" / ("spice" if cell == "src_dac" else "xschem") / ("%s.spice" % cell)


def main():
    if len(sys.argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(sys.argv[1]).resolve()
    cells = sys.argv[2:] or CELLS
    folder.mkdir(parents=True, exist_ok=True)
    try:
        for cell in cells:
            for path in (ROOT / "build" / "rc" / ("%s.spice" % cell), lvs_netlist(cell)):
                if not path.is_file():
                    raise ReportError("no %s; run make rc first" % path.relative_to(ROOT))
        result = subprocess.run(["signoff", "extract", "signoff/cell_rc.toml", *cells], cwd=ROOT,
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise ReportError("signoff extract failed:\n%s" % (result.stdout + result.stderr)[-2000:])
        netlists = {}
        for cell in cells:
            shutil.copy(ROOT / "build" / "extracted" / ("%s.spice" % cell), folder / ("%s.signoff.spice" % cell))
            netlists[cell] = {"schematic": lvs_netlist(cell), "signoff": folder / ("%s.signoff.spice" % cell),
                              "own": ROOT / "build" / "rc" / ("%s.spice" % cell)}

        jobs = {}
        with ThreadPoolExecutor(JOBS) as pool:
            for cell in cells:
                ports = subckt(netlists[cell]["own"], cell)[0]
                for view in VIEWS:
                    if subckt(netlists[cell][view], cell)[0] != ports:
                        raise ReportError("%s of %s has other ports" % (view, cell))
                    text = deck(cell, view, netlists[cell][view], ports)
                    jobs[cell, view] = pool.submit(run, folder / cell / view, text)
            runs = {key: job.result() for key, job in jobs.items()}
    except ReportError as error:
        print("rc_report: %s" % error, file=sys.stderr)
        return 1

    print("| Cell | Resistors, signoff | Resistors, own | Capacitors, signoff | Capacitors, own "
          "| Parse (s): schematic, signoff, own | Operating point (s): schematic, signoff, own |")
    print("|---|---|---|---|---|---|---|")
    for cell in cells:
        signoff_counts = counts(netlists[cell]["signoff"], cell)
        own_counts = counts(netlists[cell]["own"], cell)
        parse = ", ".join("%.2f" % runs[cell, view]["parse"] for view in VIEWS)
        op = ", ".join("%.3f" % runs[cell, view]["op"] for view in VIEWS)
        print("| %s | %d | %d | %d | %d | %s | %s |" % (cell, signoff_counts[0], own_counts[0], signoff_counts[1],
                                                        own_counts[1], parse, op))

    print()
    print("| Cell | Magic, c pass (fF) | Magic, with extresist (fF) | signoff (fF) | own (fF) "
          "| Largest port current difference, own against signoff |")
    print("|---|---|---|---|---|---|")
    for cell in cells:
        magic = [counts(ROOT / "build" / "rc" / cell / ("%s.%s.spice" % (cell, view)), "%s_flat" % cell)[2]
                 for view in ("c", "rc")]
        currents = [name for name in runs[cell, "own"]["values"] if name.startswith("i(")]
        first, second = runs[cell, "signoff"]["values"], runs[cell, "own"]["values"]
        name = max(currents, key=lambda name: abs(second[name] - first[name]))
        print("| %s | %.1f | %.1f | %.1f | %.1f | %.3g uA on %s (%.3g uA) |" % (
            cell, magic[0], magic[1], counts(netlists[cell]["signoff"], cell)[2],
            counts(netlists[cell]["own"], cell)[2], 1e6 * (second[name] - first[name]), name[2:-1][1:].upper(),
            1e6 * first[name]))

    return 0


if __name__ == "__main__":
    sys.exit(main())
