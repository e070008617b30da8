"""Print the ngspice analysis time of each bench of a signoff run, summed over its runs."""

import re
import sys
from collections import defaultdict
from pathlib import Path

TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)


def main(folder):
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        print(f"error: {spec} holds no runs", file=sys.stderr)
        return 1
    seconds, runs, missing = defaultdict(float), defaultdict(int), defaultdict(int)
    for log in sorted(spec.glob("*/*/run.log")):
        bench = log.parent.parent.name
        found = TIME.findall(log.read_text(errors="replace"))
        if found:
            seconds[bench] += sum(map(float, found))
            runs[bench] += 1
        else:
            missing[bench] += 1
    print(f"{'bench':12} {'runs':>5} {'cpu_s':>9}")
    for bench in sorted(set(seconds) | set(missing)):
        note = f"  ({missing[bench]} runs without a time)" if missing[bench] else ""
        print(f"{bench:12} {runs[bench]:5d} {seconds[bench]:9.1f}{note}")
    commands = sorted({log.parent.parent.name for log in spec.glob("*/*/command.log")})
    for bench in commands:
        print(f"{bench:12}     -         -  (a command bench, not timed here)")
    print(f"{'total':12} {sum(runs.values()):5d} {sum(seconds.values()):9.1f}")
    return 0


def stage_cost(extracted, schematic):
    """Analysis time of one stage transient at typical in two runs: extracted core, schematic core."""
    found = []
    for folder in (extracted, schematic):
        log = Path(folder) / "spec" / "stage" / "typical" / "run.log"
        times = TIME.findall(log.read_text(errors="replace")) if log.is_file() else []
        if len(times) != 1:
            print(f"error: {log} holds no single analysis time", file=sys.stderr)
            return 1
        found.append(float(times[0]))
    print(f"one stage transient at typical: {found[0]:.1f} s with the extracted core, "
          f"{found[1]:.1f} s with the schematic core, ratio {found[0] / found[1]:.2f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--stage":
        sys.exit(stage_cost(sys.argv[2], sys.argv[3]))
    if len(sys.argv) != 2:
        sys.exit("usage: cpu_report.py FOLDER | --stage EXTRACTED_FOLDER SCHEMATIC_FOLDER")
    sys.exit(main(sys.argv[1]))
