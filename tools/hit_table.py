#!/usr/bin/env python3
"""The sixteen hits of a pattern run, as the column wrote them and as the serialiser received them."""

import argparse
import re
import sys

HITS = 16
LINE = re.compile(r"^\s*hit_(written|received)_(\S*?)\s*=\s*(.*?)\s*$")


class LogError(ValueError):
    pass


def read_hits(path):
    """{'written': [16 words], 'received': [16 words]} from the deck's echo lines."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise LogError(f"{path}: {error.strerror}") from error

    words = {"written": {}, "received": {}}
    for number, line in enumerate(lines, 1):
        match = LINE.match(line)
        if not match:
            continue
        side, index, value = match.groups()
        where = f"{path}:{number}"
        if not re.fullmatch(r"\d+", index) or int(index) >= HITS:
            raise LogError(f"{where}: no hit {index!r}")
        if not re.fullmatch(r"\d+", value) or int(value) > 0xFFFF:
            raise LogError(f"{where}: not a 16-bit word: {value!r}")
        if int(index) in words[side]:
            raise LogError(f"{where}: hit_{side}_{index} given twice")
        words[side][int(index)] = int(value)

    for side, found in words.items():
        missing = [str(k) for k in range(HITS) if k not in found]
        if missing:
            raise LogError(f"{path}: no hit_{side} line for hit {', '.join(missing)}")
    return {side: [found[k] for k in range(HITS)] for side, found in words.items()}


def table(hits):
    lines = ["hit  written  received"]
    for k, (written, received) in enumerate(zip(hits["written"], hits["received"])):
        mark = "  differs" if written != received else ""
        lines.append(f"{k:3d}  0x{written:04X}   0x{received:04X}{mark}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="run.log of a pattern run")
    args = parser.parse_args(argv)
    try:
        hits = read_hits(args.log)
    except LogError as error:
        print(f"hit_table: {error}", file=sys.stderr)
        return 1
    print(table(hits))
    return 0


if __name__ == "__main__":
    sys.exit(main())
