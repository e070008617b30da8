"""Print the ngspice analysis time of each bench of a signoff run, and of each planted fault's rerun.

ngspice's 'Total analysis time' is elapsed time, so on a shared machine it runs above the CPU time
that /usr/bin/time gives for the whole run.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)


def run_logs(folder):
    """The ngspice log of every deck that one run holds: a deck bench's run.log, or each deck that a
    command bench wrote and ran, known by the deck of the same name beside it."""
    return sorted(path for path in folder.glob("*.log") if path.with_suffix(".sp").is_file())


def bench_times(spec):
    """Seconds, runs, decks without a time and decks, by bench, over spec/BENCH/RUN folders."""
    seconds, runs, missing, decks = defaultdict(float), defaultdict(int), defaultdict(int), defaultdict(int)
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        bench = folder.parent.name
        logs = run_logs(folder)
        times = [TIME.findall(log.read_text(errors="replace")) for log in logs]
        runs[bench] += 1
        decks[bench] += len(logs)
        seconds[bench] += sum(float(value) for found in times for value in found)
        missing[bench] += sum(1 for found in times if not found)
    return seconds, runs, missing, decks


def main(folder):
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        print(f"error: {spec} holds no runs", file=sys.stderr)
        return 1
    seconds, runs, missing, decks = bench_times(spec)
    print(f"{'bench':12} {'runs':>5} {'decks':>6} {'analysis_s':>11}")
    for bench in sorted(runs):
        if not decks[bench]:
            print(f"{bench:12} {runs[bench]:5d}      -           -  (no ngspice deck)")
            continue
        note = f"  ({missing[bench]} untimed)" if missing[bench] else ""
        print(f"{bench:12} {runs[bench]:5d} {decks[bench]:6d} {seconds[bench]:11.1f}{note}")
    print(f"{'total':12} {sum(runs.values()):5d} {sum(decks.values()):6d} {sum(seconds.values()):11.1f}")
    for fault in sorted(path for path in (Path(folder) / "faults").glob("*") if path.is_dir()):
        seconds, runs, missing, decks = bench_times(fault / "run" / "spec")
        benches = ", ".join(sorted(runs)) or "no bench"
        note = f" ({sum(missing.values())} untimed)" if sum(missing.values()) else ""
        print(f"fault {fault.name}: {benches}, {sum(runs.values())} runs, {sum(decks.values())} decks, "
              f"{sum(seconds.values()):.1f} s{note}")
    return 0


def stage_cost(extracted, schematic):
    """Analysis time of one stage transient at typical in two runs: extracted cells, schematic cells."""
    found = []
    for folder in (extracted, schematic):
        log = Path(folder) / "spec" / "stage" / "typical" / "run.log"
        times = TIME.findall(log.read_text(errors="replace")) if log.is_file() else []
        if len(times) != 1:
            print(f"error: {log} holds no single analysis time", file=sys.stderr)
            return 1
        found.append(float(times[0]))
    print(f"one stage transient at typical: {found[0]:.1f} s with the extracted cells, "
          f"{found[1]:.1f} s with the schematic cells, ratio {found[0] / found[1]:.2f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--stage":
        sys.exit(stage_cost(sys.argv[2], sys.argv[3]))
    if len(sys.argv) != 2:
        sys.exit("usage: cpu_report.py FOLDER | --stage EXTRACTED_FOLDER SCHEMATIC_FOLDER")
    sys.exit(main(sys.argv[1]))
