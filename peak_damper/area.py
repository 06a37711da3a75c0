"""Area rows of the specification, judged on each cell's LEF size.

This stands in for sign-off's spec rows on area, which measure the bounding
box of every drawn layer. A row cell's wells, taps and rails reach past its
boundary by design, so that box is larger than the cell's site area.
"""

import argparse
import sys
import tomllib
from pathlib import Path

from peak_damper import cells

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "peak_damper.limits.toml"


class AreaError(RuntimeError):
    pass


def area_rows(limits=LIMITS):
    """Rows whose figure is CELL.area_um2, as (name, cell, max, stretch)."""
    try:
        spec = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise AreaError(f"cannot read {limits}: {error}") from None
    rows = []
    for row in spec.get("spec", []):
        cell, _, figure = row.get("figure", "").partition(".")
        if figure == "area_um2":
            if "max" not in row:
                raise AreaError(f"{limits}: area row {row.get('name')} has no max")
            rows.append((row["name"], cell, float(row["max"]), bool(row.get("stretch"))))
    if not rows:
        raise AreaError(f"{limits} holds no area row")
    return rows


def lef_area(lef_path, cell):
    entry = cells.Cell(name=cell, ports=(), inputs=(), functions={}, lef=str(lef_path))
    try:
        return round(cells.area(entry, lef_path), 6)
    except cells.CellError as error:
        raise AreaError(str(error)) from None


def judge(cells, lef_dir, limits=LIMITS):
    """Return (row, cell, area, max, stretch, met) for the rows of the given cells."""
    rows = [row for row in area_rows(limits) if row[1] in cells]
    unknown = sorted(set(cells) - {row[1] for row in rows})
    if unknown:
        raise AreaError(f"no area row names {', '.join(unknown)}")
    results = []
    for name, cell, limit, stretch in rows:
        area = lef_area(Path(lef_dir) / f"{cell}.lef", cell)
        results.append((name, cell, area, limit, stretch, area <= limit))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m peak_damper.area")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lef-dir", default="build/lef")
    parser.add_argument("--limits", default=str(LIMITS))
    args = parser.parse_args(argv)
    try:
        results = judge(args.cells, args.lef_dir, args.limits)
    except AreaError as error:
        sys.exit(f"area: {error}")
    failed = False
    for name, cell, area, limit, stretch, met in results:
        verdict = "met" if met else ("missed (stretch)" if stretch else "FAILED")
        print(f"{name}: {cell} {area} um2, at most {limit}: {verdict}")
        failed |= not met and not stretch
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
