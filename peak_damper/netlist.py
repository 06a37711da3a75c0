"""CDL and SPICE export from the xschem schematics, checked against the size table."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from peak_damper import sizes

ROOT = Path(__file__).resolve().parent.parent
XSCHEM_DIR = ROOT / "xschem"

DEVICE_LINE = re.compile(r"^[MX](\S+)\s+(\S+\s+){4}(\S+)\s+(.*)$")
NUMBER = re.compile(r"^([0-9]*\.?[0-9]+)(u|n)?$")


class NetlistError(RuntimeError):
    pass


def to_um(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: {text!r} is not a size; is its size-table entry missing?")
    value = float(match.group(1))
    return value * 1e-3 if match.group(2) == "n" else value


def is_device(line):
    """True for a MOS line, False for the instance of a subcircuit."""
    words = line.split()
    return any("=" in word for word in words) or (len(words) > 5 and words[5] in sizes.LIMITS)


def devices_of(text, prefix="M"):
    """Yield (subckt, device, model, parameters, line number) for every MOS line.

    The CDL has M lines, and the SPICE netlist has X instances of the kit's
    MOS subcircuits beside those of our own cells.
    """
    subckt = None
    for number, line in enumerate(text.splitlines(), 1):
        if line.lower().startswith(".subckt"):
            subckt = line.split()[1]
        elif line.lower().startswith(".ends"):
            subckt = None
        elif line.startswith(("M", "X")):
            if line.startswith("X") and not is_device(line):
                continue
            match = DEVICE_LINE.match(line)
            if not match or subckt is None or not line.startswith(prefix):
                raise NetlistError(f"line {number}: cannot read {line!r}")
            params = dict(item.split("=", 1) for item in match.group(4).split() if "=" in item)
            yield subckt, match.group(1), match.group(3), params, number


def check(text, table=None, prefix="M"):
    """Raise NetlistError unless each device carries its table's size."""
    table = sizes.DEVICES if table is None else table
    seen = set()
    for subckt, name, model, params, number in devices_of(text, prefix):
        # xschem's lvs_format puts an M before the instance name, and the
        # spiceprefix an X, both read off above
        key = f"{subckt}.{name.lower()}"
        where = f"line {number} ({key})"
        try:
            entry = sizes.device(key, table)
        except sizes.SizeError as error:
            raise NetlistError(f"{where}: {error}") from None
        if model != entry["model"]:
            raise NetlistError(f"{where}: model {model}, the table has {entry['model']}")
        for field in ("w", "l"):
            if field not in params:
                raise NetlistError(f"{where}: no {field}")
            value = to_um(params[field], where)
            if abs(value - entry[field]) > 1e-6:
                raise NetlistError(f"{where}: {field} = {value} um, the table has {entry[field]} um")
        if params.get("ng") != str(entry["ng"]):
            raise NetlistError(f"{where}: ng = {params.get('ng')}, the table has {entry['ng']}")
        # The table sizes one device, so a multiplier would change it
        if params.get("m") != "1":
            raise NetlistError(f"{where}: m = {params.get('m')}, the table sizes one device")
        seen.add(key)
    return seen


# Netlist modes: file suffix, device prefix and the xschem setting
MODES = {
    "cdl": (".cdl", "M", "set lvs_netlist 1"),
    "spice": (".spice", "X", "set top_is_subckt 1"),
}


def export(cell, out_dir, table=None, mode="cdl"):
    """Netlist xschem/CELL.sch in LVS mode into out_dir/CELL.cdl, or in SPICE mode into CELL.spice."""
    if mode not in MODES:
        raise NetlistError(f"no netlist mode {mode!r} (known: {', '.join(MODES)})")
    suffix, prefix, setting = MODES[mode]
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as work:
        array = Path(work) / "sizes.tcl"
        sizes.write_tcl(array, table)
        # xschem exits without a netlist where HOME has no .xschem folder
        home = Path(os.environ.get("HOME") or work)
        (home / ".xschem").mkdir(parents=True, exist_ok=True)
        # Our xschemrc sources the committed array, so it is cleared first
        # and the table given here is the only one read.
        command = [
            "xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEM_DIR / "xschemrc"),
            "--tcl", f"set undo_type memory; array unset pd; source {array}; {setting}",
            "-o", work, "-N", f"{cell}{suffix}", str(XSCHEM_DIR / f"{cell}.sch"),
        ]
        result = subprocess.run(command, cwd=XSCHEM_DIR, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                                env={**os.environ, "HOME": str(home)})
        raw = Path(work) / f"{cell}{suffix}"
        if result.returncode != 0 or not raw.exists():
            raise NetlistError(f"xschem gave no netlist for {cell}: {result.stderr.strip()[-500:]}")
        text = raw.read_text()
    # The path lines name this machine's folders, so drop them, and the
    # .end of a SPICE deck, since the netlist is included in others.
    body = "\n".join(line for line in text.splitlines()
                     if not line.startswith(("** sch_path", "** sym_path")) and line.strip().lower() != ".end")
    seen = check(body, table, prefix)
    table = sizes.DEVICES if table is None else table
    missing = sorted(key for key in table if key.startswith(f"{cell}.") and key not in seen)
    if missing:
        raise NetlistError(f"{cell}: the schematic lacks {', '.join(missing)}")
    out = out_dir / f"{cell}{suffix}"
    out.write_text(f"* generated by peak_damper.netlist from xschem/{cell}.sch and the size table; do not edit\n"
                   + body.strip() + "\n")
    return out


# Library

def subcircuits(path):
    """The (name, text) of every subcircuit of one netlist, in order."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"no netlist {path}") from None
    found, name, lines = [], None, []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if name is not None:
                raise NetlistError(f"{path} line {number}: a .subckt inside {name}")
            if len(words) < 2:
                raise NetlistError(f"{path} line {number}: a .subckt without a name")
            name, lines = words[1], [line.rstrip()]
        elif keyword == ".ends":
            if name is None:
                raise NetlistError(f"{path} line {number}: an .ends outside every subcircuit")
            found.append((name, "\n".join(lines + [line.rstrip()])))
            name = None
        elif name is not None:
            if words:
                lines.append(line.rstrip())
        elif words and not line.startswith("*"):
            raise NetlistError(f"{path} line {number}: {line.strip()!r} lies outside every subcircuit")
    if name is not None:
        raise NetlistError(f"{path}: {name} has no .ends")
    if not found:
        raise NetlistError(f"{path} holds no subcircuit")
    return found


def called(text):
    """Names of the subcircuits that the X lines of text instantiate."""
    for line in text.splitlines():
        if line.startswith("X") and not is_device(line):
            yield line.split()[-1]


def library(paths, out, table=None):
    """Merge per-cell netlists into one file that holds every subcircuit once.

    Identical copies of a subcircuit are kept once, and two copies that
    differ stop the merge.
    """
    out = Path(out)
    prefixes = {suffix: prefix for suffix, prefix, _ in MODES.values()}
    if out.suffix not in prefixes:
        raise NetlistError(f"{out}: a library is a {' or '.join(prefixes)} file")
    merged = {}
    for path in paths:
        for name, text in subcircuits(path):
            key = name.lower()
            if key not in merged:
                merged[key] = (text, path)
            elif merged[key][0] != text:
                raise NetlistError(f"{name} of {path} differs from its copy in {merged[key][1]}")
    for key, (text, path) in merged.items():
        unknown = [name for name in dict.fromkeys(called(text)) if name.lower() not in merged]
        if unknown:
            raise NetlistError(f"{key} of {path} instantiates {', '.join(unknown)}, which no input defines")
    body = "\n\n".join(text for text, _ in merged.values())
    seen = check(body, table, prefixes[out.suffix])
    table = sizes.DEVICES if table is None else table
    missing = sorted(key for key in table if key.split(".")[0] in merged and key not in seen)
    if missing:
        raise NetlistError(f"{out.name}: no device {', '.join(missing)}")
    names = [Path(path).name for path in paths]
    sources = ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else names[0]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* generated by peak_damper.netlist --library from {sources}; do not edit\n\n" + body + "\n")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m peak_damper.netlist")
    parser.add_argument("names", nargs="+", metavar="CELL or NETLIST")
    parser.add_argument("--out", default="views/cdl")
    parser.add_argument("--mode", choices=sorted(MODES), default="cdl")
    parser.add_argument("--library", action="store_true", help="merge the netlists NAMES into the file --out")
    args = parser.parse_args(argv)
    try:
        if args.library:
            print(f"wrote {library(args.names, args.out)}")
        else:
            for cell in args.names:
                print(f"wrote {export(cell, args.out, mode=args.mode)}")
    except (NetlistError, sizes.SizeError) as error:
        sys.exit(f"netlist: {error}")


if __name__ == "__main__":
    main()
