#!/usr/bin/env python3
"""Writes the datasheet's figure tables (the part of doc/datasheet.md between its two markers) from a
whole signoff run's spec/values.csv and spec/table.md."""
import argparse
import csv
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIGS = [ROOT / "signoff" / "flare_bank.toml", ROOT / "signoff" / "flare_bank.limits.toml"]
CORNERS = ["tt_1v20_27C", "ss_1v08_m40C", "ff_1v32_105C", "sf_1v08_m40C", "fs_1v08_105C"]
BEGIN = "<!-- figures: written by tools/datasheet_tables.py; edit the script, not this part -->"
END = "<!-- end of figures -->"

# where each bench's figures come from
SOURCES = {
    "pattern": "extracted core", "unique": "extracted core", "access": "extracted core",
    "standby": "extracted core", "active": "extracted core", "split": "extracted core",
    "snm": "schematic", "wm": "schematic", "offset": "extracted sense amplifier",
    "write_slack": "extracted slices", "setup_hold": "extracted slices", "model": "model",
    "fb_array": "layout", "ctrl_bench": "RTL", "ctrl_reset": "RTL", "ctrl_flow": "routed block",
    "pixcfg_chain": "schematic", "pixcfg_one": "schematic", "pixcfg_pair": "schematic",
    "pixcfg_standby": "schematic",
}
GROUPS = [("Function and timing", ("pattern", "unique", "access", "setup_hold", "write_slack")),
          ("Margins and matching", ("snm", "wm", "offset", "split")),
          ("Supply current", ("standby", "active")),
          ("Model", ("model",)),
          ("Pointer controller", ("ctrl_bench", "ctrl_reset", "ctrl_flow")),
          ("Configuration register", ("pixcfg_chain", "pixcfg_one", "pixcfg_pair", "pixcfg_standby")),
          ("Area", ("fb_array",))]
# what a group's rows leave out, printed under its table
NOTES = {"Supply current": "The standby figure is measured with CLK stopped low, and with CLK stopped high after a "
                           "write. With CLK stopped high after a read, the sense amplifiers stay enabled and the "
                           "macro draws more. That state is not in this figure."}


class TableError(Exception):
    pass


def rows_of_configs(paths):
    """Row name -> (bench, row) from the [[spec]] tables of the configuration files."""
    rows = {}
    for path in paths:
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            rows[spec["name"]] = (spec["figure"].split(".")[0], spec)
    if not rows:
        raise TableError("no [[spec]] rows in the configuration")
    return rows


def limits(table_md):
    """Row words -> (limit words, unit) from signoff's spec/table.md, in its order."""
    out = []
    for line in table_md.read_text().splitlines()[2:]:
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) < 8:
            raise TableError(f"{table_md}: a line with {len(cells)} cells")
        out.append((cells[0], cells[1], cells[3]))
    if not out:
        raise TableError(f"{table_md}: no rows")
    return out


def corner_of(where):
    match = re.match(r"(\w+?_\d+v\d+_m?\d+C)", where)
    if not match or match.group(1) not in CORNERS:
        return None
    return match.group(1)


def worst(values, spec):
    """The value nearest the row's limit: the least for a lower bound, the greatest for an upper."""
    if "min" in spec and "max" not in spec:
        return min(values)
    if "max" in spec and "min" not in spec:
        return max(values)
    if "min" in spec and "max" in spec:
        middle = (spec["min"] + spec["max"]) / 2
        return max(values, key=lambda v: abs(v - middle))
    return max(values)


def fmt(value):
    return f"{value:.4g}"


def tables(values_csv, table_md, configs=CONFIGS):
    config_rows = rows_of_configs(configs)
    words = limits(table_md)
    by_row = {}
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, ValueError):
                raise TableError(f"{values_csv}: an unreadable line {record}")
            by_row.setdefault(record["row"], []).append((record["where"], value))
    if not by_row:
        raise TableError(f"{values_csv}: no values")
    about = {spec.get("about"): name for name, (_, spec) in config_rows.items()}
    ordered = []
    for text, limit, unit in words:
        name = about.get(text)
        if name is None:
            raise TableError(f"{table_md}: row '{text[:60]}' is in no configuration")
        ordered.append((name, text, limit, unit))
    out = []
    for title, benches in GROUPS:
        lines = [f"### {title}", "",
                 "| Row | Limit | Unit | " + " | ".join(c.split("_")[0] for c in CORNERS) + " | From |",
                 "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
        for name, text, limit, unit in ordered:
            bench, spec = config_rows[name]
            if bench not in benches:
                continue
            cells = []
            for corner in CORNERS:
                found = [v for where, v in by_row.get(name, []) if corner_of(where) == corner]
                cells.append(fmt(worst(found, spec)) if found else "")
            if not any(cells):
                single = by_row.get(name, [])
                if single and len(single) == 1:
                    cells[0] = fmt(single[0][1])
            lines.append(f"| {text} | {limit} | {unit} | " + " | ".join(cells) + f" | {SOURCES[bench]} |")
        if len(lines) > 4:
            out += lines + [""]
            if title in NOTES:
                out += [NOTES[title], ""]
    return "\n".join(out)


def splice(page, body, provenance):
    if page.count(BEGIN) != 1 or page.count(END) != 1:
        raise TableError("the datasheet has no single pair of figure markers")
    head, rest = page.split(BEGIN)
    _, tail = rest.split(END)
    return head + BEGIN + "\n\n" + provenance + "\n\n" + body + "\n" + END + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="output folder of signoff run signoff/flare_bank.toml")
    parser.add_argument("--made-by", required=True, help="the sentence naming the run and its commit")
    parser.add_argument("--page", type=pathlib.Path, default=ROOT / "doc" / "datasheet.md")
    args = parser.parse_args(argv)
    try:
        body = tables(args.run / "spec" / "values.csv", args.run / "spec" / "table.md")
        args.page.write_text(splice(args.page.read_text(), body, args.made_by))
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
