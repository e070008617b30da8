"""Scratch configuration for the corner crossings, and their results as a table for doc/."""

import argparse
import sys
from pathlib import Path

# name: process, vdd, temp, passives
CROSSINGS = {
    "ss_hv_cold": ("ss", 1.98, -40, "high"),
    "ff_lv_hot": ("ff", 1.62, 85, "low"),
    "ff_rchigh_lv_cold": ("ff", 1.62, -40, "high"),
    "ff_rchigh_lv_hot": ("ff", 1.62, 85, "high"),
    "ff_rchigh_hv_cold": ("ff", 1.98, -40, "high"),
    "ff_rchigh_hv_hot": ("ff", 1.98, 85, "high"),
    "ss_rclow_lv_cold": ("ss", 1.62, -40, "low"),
    "ss_rclow_lv_hot": ("ss", 1.62, 85, "low"),
    "ss_rclow_hv_cold": ("ss", 1.98, -40, "low"),
    "ss_rclow_hv_hot": ("ss", 1.98, 85, "low"),
    "ss_rclow_mid": ("ss", 1.8, 27, "low"),
}


def write_config(project, out):
    out.mkdir(parents=True, exist_ok=True)
    limits = (project / "signoff/pulsett.limits.toml").read_text()
    blocks = [f'\n[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
              f'res = "{passives}"\ncap = "{passives}"\n'
              for name, (process, vdd, temp, passives) in CROSSINGS.items()]
    (out / "pulsett.limits.toml").write_text(limits + "".join(blocks))
    config = (project / "signoff/pulsett.toml").read_text()
    include = 'include = "signoff/pulsett.limits.toml"'
    if include not in config:
        sys.exit("error: signoff/pulsett.toml does not include the locked limits")
    config = config.replace(include, f'include = "{out.as_posix()}/pulsett.limits.toml"\nname = "crossings"')
    (out / "crossings.toml").write_text(config)
    print(",".join(CROSSINGS))


def write_table(table, out, commit):
    """Retype signoff's own table of the crossing run as reStructuredText."""
    rows = [line.strip().strip("|").split("|") for line in Path(table).read_text().splitlines()
            if line.startswith("|")]
    if len(rows) < 3 or not set(rows[1]) <= {"---"}:
        sys.exit(f"error: {table} is not a table of rows")
    header, body = [cell.strip() for cell in rows[0]], rows[2:]
    lines = ["Crossings", "=========", "",
             "Each block's shortest bench, run by ``make crossings`` at the crossings of the",
             "specification's ranges below. The second table is the sign-off command's own table of",
             "that run, retyped by scripts/crossings.py, with the worst value over the crossings and",
             f"its verdict. The run was made on commit {commit} with ota_core, booster_n, booster_p,",
             "cap_array and the five switch cells extracted and the other cells as schematics; signoff",
             "calls a row whose bench holds any schematic cell 'met on the schematic'.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Crossing", "     - Process, supply, temperature, passives"]
    for where, (process, vdd, temp, passives) in CROSSINGS.items():
        lines += [f"   * - {where}", f"     - {process}, {vdd} V, {temp} C, {passives}"]
    lines += ["", ".. list-table::", "   :header-rows: 1", ""]
    for record in [header] + body:
        cells = [cell.strip() for cell in record]
        if len(cells) != len(header):
            sys.exit(f"error: {table} has a row of {len(cells)} cells under {len(header)} headings")
        lines += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    Path(out).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="step", required=True)
    config = sub.add_parser("config")
    config.add_argument("out", type=Path)
    table = sub.add_parser("table")
    table.add_argument("table", type=Path)
    table.add_argument("out", type=Path)
    table.add_argument("--commit", required=True)
    args = parser.parse_args()
    project = Path(__file__).resolve().parent.parent
    if args.step == "config":
        write_config(project, args.out)
    else:
        write_table(args.table, args.out, args.commit)


if __name__ == "__main__":
    main()
