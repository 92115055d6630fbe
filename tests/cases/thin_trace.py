"""Thin a wrdata trace of the pattern bench to the points where out moves."""

import argparse
from pathlib import Path


def thin(lines, step=20e-3, every=50e-6):
    """Keep the first and last rows, every row where out has moved by step since the last kept one,
    the row before it, and one row each `every` seconds."""
    rows = [line.split() for line in lines if line.strip()]
    kept = [rows[0]]
    for before, row in zip(rows, rows[1:]):
        time, out = float(row[0]), float(row[1])
        if abs(out - float(kept[-1][1])) > step:
            if before is not kept[-1]:
                kept.append(before)
            kept.append(row)
        elif time - float(kept[-1][0]) >= every:
            kept.append(row)
    if kept[-1] is not rows[-1]:
        kept.append(rows[-1])
    return [" ".join(f"{float(field):.7g}" for field in row) for row in kept]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace", type=Path, help="pattern.dat of a decoding")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()
    kept = thin(arguments.trace.read_text().splitlines())
    arguments.out.write_text("\n".join(kept) + "\n")
    print(f"thin_trace: kept {len(kept)} rows in {arguments.out}")


if __name__ == "__main__":
    main()
