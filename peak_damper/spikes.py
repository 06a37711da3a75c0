"""Spike bench of the filters: spikes removed, pulses passed, and the threshold at each code."""

import argparse
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from peak_damper import characterize as char
from peak_damper import sizes

ROOT = char.ROOT
WORK = ROOT / "build" / "filter_spikes"

# Settings by code, S1 S0 = code in binary
SETTINGS_PS = (450, 900, 1350, 1800)

# A spike of 0.9 times a setting must be removed and a pulse of 1.1 times it
# must pass. Removed means the output stays within 10% of its rail, passed
# means that it crosses 90% of VDD.
CASES = (("spike", 0.9), ("pulse", 1.1))
REMOVED_SHARE = 0.1
PASSED_SHARE = 0.9

# Filters by cell, with the prefix of their figures. kit_psf_4 is the kit
# composite of benches/kit_psf_4.spice, simulated for comparison.
FILTERS = {"pe_psf_4": "psf", "kit_psf_4": "kit_psf"}
PORTS = ("A", "S0", "S1", "Y", "VDD", "VSS")

# Widths are taken at 50% of the swing, between straight ramps of 100 ps.
RAMP_PS = 100.0
START_PS = 200.0

# Y can only be high while the copy of A is, so the peak is over shortly
# after A falls. The tail leaves room for a slow AND at the slow corner.
TAIL_PS = 1000.0
STEP_PS = 2.0

# Where the cases do not bracket the threshold, it is searched between these
# shares of the setting, halving a fixed number of times. A filter whose
# select picks the wrong tap still lands inside, up to three stages of the
# slow corner at code 1.
SEARCH_SHARES = (0.25, 4.0)
HALVINGS = 12

OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

# A run steps at most 2 ps, so the longest search pulse takes about 4,300
# time points, and a run that reaches this limit fails.
TIME_POINTS = 20000


class SpikeError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    code: int
    kind: str
    width_ps: float


@dataclass(frozen=True)
class Peak:
    volts: float
    overlap_ps: float  # the copy of A falling less the tap rising, at the AND's inputs
    charge_fc: float  # drawn from VDD over the run, the load's charge included


# Verdicts

def removed(peak, vdd):
    return peak <= REMOVED_SHARE * vdd


def passed(peak, vdd):
    return peak > PASSED_SHARE * vdd


def is_miss(case, peak, vdd):
    if case.kind == "spike":
        return not removed(peak, vdd)
    if case.kind == "pulse":
        return not passed(peak, vdd)
    raise SpikeError(f"case kind {case.kind!r} is neither spike nor pulse")


def cases(codes=range(len(SETTINGS_PS))):
    return [Case(code, kind, SETTINGS_PS[code] * share) for code in codes for kind, share in CASES]


def count_misses(results, vdd):
    """Misses by case kind from {Case: peak volts}, and the missed cases in code order."""
    counts = {kind: 0 for kind, _ in CASES}
    missed = []
    for case in sorted(results, key=lambda case: (case.code, case.kind)):
        peak = results[case]
        if not math.isfinite(peak):
            raise SpikeError(f"code {case.code} {case.kind}: the peak {peak} is not a number")
        if is_miss(case, peak, vdd):
            counts[case.kind] += 1
            missed.append(case)
    return counts, missed


def worst_share(thresholds):
    """The code whose threshold lies furthest from its setting, as (code, threshold over setting)."""
    if not thresholds:
        raise SpikeError("no threshold to judge")
    code = max(thresholds, key=lambda code: abs(thresholds[code] / SETTINGS_PS[code] - 1))
    return code, thresholds[code] / SETTINGS_PS[code]


# Decks

def select_levels(code, vdd):
    if code not in range(len(SETTINGS_PS)):
        raise SpikeError(f"code {code} is not one of 0 to {len(SETTINGS_PS) - 1}")
    return (code & 1) * vdd, (code >> 1) * vdd


def stop_ps(width_ps):
    return START_PS + width_ps + RAMP_PS + TAIL_PS


def deck(cell, header, netlists, vdd, code, width_ps, load):
    """One filter at one code, given one pulse of width_ps on A."""
    s0, s1 = select_levels(code, vdd)
    stop = stop_ps(width_ps)
    flat = width_ps - RAMP_PS
    if flat <= 0:
        raise SpikeError(f"a pulse of {width_ps:g} ps is shorter than its {RAMP_PS:g} ps ramps")
    half = vdd / 2
    return "\n".join([
        f"* {cell} code {code}, a pulse of {width_ps:.6g} ps",
        header.rstrip("\n"),
        f".option {OPTIONS}",
        *(f'.include "{Path(netlist).resolve()}"' for netlist in netlists),
        f"v_vdd vdd 0 {vdd:.9g}",
        f"v_vss vss 0 0",
        f"v_a a 0 pulse(0 {vdd:.9g} {START_PS}p {RAMP_PS}p {RAMP_PS}p {flat:.6g}p 1)",
        f"v_s0 s0 0 {s0:.9g}",
        f"v_s1 s1 0 {s1:.9g}",
        f"x_dut a s0 s1 y vdd vss {cell}",
        f"c_y y 0 {load:.9g}",
        ".control",
        f"tran {STEP_PS}p {stop:.6g}p 0 {STEP_PS}p",
        f"meas tran peak max v(y) from=0 to={stop * 0.999:.6g}p",
        f"meas tran tap_rises when v(x_dut.and_tap)={half:.9g} rise=1",
        f"meas tran copy_falls when v(x_dut.and_copy)={half:.9g} fall=1",
        f"meas tran charge integ i(v_vdd) from=0 to={stop * 0.999:.6g}p",
        'echo "peak $&peak"',
        'echo "charge $&charge"',
        'echo "edges $&tap_rises $&copy_falls"',
        'echo "spikes done"',
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def parse(text, log):
    """Peak from one run's log. The overlap is NaN where the tap never rose."""
    if "spikes done" not in text:
        raise SpikeError(f"ngspice stopped before the end{char.first_error(text)}; see {log}")
    peak = re.findall(r"^peak\s+(\S+)\s*$", text, re.M)
    if len(peak) != 1:
        raise SpikeError(f"no single peak line in {log}")
    try:
        volts = float(peak[0])
    except ValueError:
        raise SpikeError(f"the peak {peak[0]!r} in {log} is not a number") from None
    if not math.isfinite(volts):
        raise SpikeError(f"the peak {peak[0]!r} in {log} is not a number")
    edges = re.findall(r"^edges\s+(\S*)\s+(\S*)\s*$", text, re.M)
    overlap = math.nan
    if len(edges) == 1:
        try:
            overlap = (float(edges[0][1]) - float(edges[0][0])) * 1e12
        except ValueError:
            pass
    charge = re.findall(r"^charge\s+(\S+)\s*$", text, re.M)
    try:
        drawn = -float(charge[0]) * 1e15 if len(charge) == 1 else math.nan
    except ValueError:
        drawn = math.nan
    if not math.isfinite(drawn):
        raise SpikeError(f"no supply charge in {log}")
    return Peak(volts, overlap, drawn)


# Runs

@dataclass
class Bench:
    cell: str
    header: str
    netlists: list
    vdd: float
    spiceinit: str
    work: Path
    load: float = sizes.LOADS["filter_spikes"]
    runs: int = 0

    def peak(self, code, width_ps, name):
        text, log = char.run_ngspice(self.work / f"code{code}" / name,
                                     deck(self.cell, self.header, self.netlists, self.vdd, code, width_ps, self.load),
                                     self.spiceinit, TIME_POINTS)
        self.runs += 1
        return parse(text, log)

    def code(self, code):
        """The two cases of one code, then its threshold; ({Case: Peak}, threshold ps, overlap ps)."""
        found = {case: self.peak(code, case.width_ps, case.kind) for case in cases([code])}
        by_kind = {case.kind: (case, peak) for case, peak in found.items()}
        setting = SETTINGS_PS[code]

        # The cases bracket the threshold when the spike does not pass and the pulse does.
        (spike, at_spike), (pulse, at_pulse) = by_kind["spike"], by_kind["pulse"]
        low, high, at_high = spike.width_ps, pulse.width_ps, at_pulse
        if passed(at_spike.volts, self.vdd):
            low = SEARCH_SHARES[0] * setting
            if passed(self.peak(code, low, "low").volts, self.vdd):
                raise SpikeError(f"code {code}: a pulse of {low:g} ps already passes, so the threshold is below the search")
        if not passed(at_pulse.volts, self.vdd):
            high = SEARCH_SHARES[1] * setting
            at_high = self.peak(code, high, "high")
            if not passed(at_high.volts, self.vdd):
                raise SpikeError(f"code {code}: a pulse of {high:g} ps does not pass, so the threshold is above the search")

        for step in range(HALVINGS):
            middle = (low + high) / 2
            at_middle = self.peak(code, middle, f"search{step}")
            if passed(at_middle.volts, self.vdd):
                high, at_high = middle, at_middle
            else:
                low = middle
        return found, high, at_high.overlap_ps


@dataclass
class Result:
    peaks: dict  # Case: Peak
    thresholds: dict  # code: ps
    overlaps: dict  # code: ps, NaN where the filter has no copy of A


def run(bench, codes=range(len(SETTINGS_PS)), jobs=len(SETTINGS_PS)):
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        done = dict(zip(codes, pool.map(bench.code, codes)))
    return Result({case: peak for found, _, _ in done.values() for case, peak in found.items()},
                  {code: threshold for code, (_, threshold, _) in done.items()},
                  {code: overlap for code, (_, _, overlap) in done.items()})


# Report

def miss_line(corner, case, peak, vdd):
    if case.kind == "spike":
        bound = f"reaches {peak:.3f} V, above {REMOVED_SHARE * vdd:.3f} V ({REMOVED_SHARE:.0%} of VDD)"
    else:
        bound = f"peaks at {peak:.3f} V, below {PASSED_SHARE * vdd:.3f} V ({PASSED_SHARE:.0%} of VDD)"
    return f"{corner} code {case.code} {case.kind} of {case.width_ps:g} ps: the output {bound}"


def report(prefix, corner, vdd, result):
    """Figure lines for sign-off and the list of misses."""
    volts = {case: peak.volts for case, peak in result.peaks.items()}
    counts, missed = count_misses(volts, vdd)
    figures = [f"{prefix}_removal_misses = {counts['spike']}", f"{prefix}_pass_misses = {counts['pulse']}"]
    for code in sorted(result.thresholds):
        threshold = result.thresholds[code]
        figures.append(f"{prefix}_threshold_code{code}_ps = {threshold:.1f}")
        figures.append(f"{prefix}_threshold_code{code}_share = {threshold / SETTINGS_PS[code]:.4f}")
        if math.isfinite(result.overlaps[code]):
            figures.append(f"{prefix}_overlap_code{code}_ps = {result.overlaps[code]:.1f}")
    for case in sorted(result.peaks, key=lambda case: (case.code, case.kind)):
        energy = result.peaks[case].charge_fc * vdd
        figures.append(f"{prefix}_{case.kind}_energy_code{case.code}_fj = {energy:.2f}")
    code, share = worst_share(result.thresholds)
    figures.append(f"{prefix}_worst_share = {share:.4f}")
    figures.append(f"{prefix}_worst_code = {code}")
    misses = [miss_line(corner, case, volts[case], vdd) for case in missed]
    return figures, misses


def write_record(path, bench, corner, result):
    """Every run's figures and what they were simulated with, for the tests to read after sign-off."""
    record = {
        "cell": bench.cell,
        "corner": corner,
        "vdd": bench.vdd,
        "load": bench.load,
        "header": bench.header,
        "netlists": [str(Path(netlist).resolve()) for netlist in bench.netlists],
        "thresholds_ps": {str(code): value for code, value in sorted(result.thresholds.items())},
        "overlaps_ps": {str(code): value for code, value in sorted(result.overlaps.items())},
        "cases": [{"code": case.code, "kind": case.kind, "width_ps": case.width_ps, "volts": peak.volts,
                   "overlap_ps": peak.overlap_ps, "charge_fc": peak.charge_fc}
                  for case, peak in sorted(result.peaks.items(), key=lambda item: (item[0].code, item[0].kind))],
        "runs": bench.runs,
    }
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")


def read_record(path, work):
    """(corner name, Bench, Result) of a record, with the bench's further runs going to work."""
    try:
        record = json.loads(Path(path).read_text())
        corner = char.pick_corners([record["corner"]])[0]
        bench = Bench(record["cell"], record["header"], [Path(name) for name in record["netlists"]], record["vdd"],
                      char.kit_models(corner).spiceinit, Path(work), record["load"], record["runs"])
        peaks = {Case(case["code"], case["kind"], case["width_ps"]): Peak(case["volts"], case["overlap_ps"], case["charge_fc"])
                 for case in record["cases"]}
        result = Result(peaks, {int(code): value for code, value in record["thresholds_ps"].items()},
                        {int(code): value for code, value in record["overlaps_ps"].items()})
        return record["corner"], bench, result
    except (OSError, ValueError, KeyError, TypeError, char.CharacterizeError) as error:
        raise SpikeError(f"{path}: not a filter_spikes record ({error})") from None


def write_misses(path, corner, cell, misses):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# filter_spikes misses of {cell} at {corner}, one line per code and case"]
    lines += misses or [f"{corner}: no miss"]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 benches/filter_spikes.py",
        description="Run the filter_spikes bench on one filter at one corner: spikes of 0.9 and pulses of 1.1 times "
                    "each setting, and the threshold at each code. Under sign-off the corner, models and netlist "
                    "come from SIGNOFF_CORNER, SIGNOFF_HEADER and SIGNOFF_NETLIST.")
    parser.add_argument("--cell", default="pe_psf_4", choices=sorted(FILTERS))
    parser.add_argument("--corner", help="corner of the limits file (default: SIGNOFF_CORNER)")
    parser.add_argument("--netlist", action="append", default=[],
                        help="netlist to include, repeatable (default: SIGNOFF_NETLIST, else build/extracted/CELL.spice)")
    parser.add_argument("--work", help="folder of the runs (default: SIGNOFF_DIR, else build/filter_spikes/CORNER/CELL)")
    parser.add_argument("--misses", help="file of the misses (default: build/filter_spikes/CELL_CORNER.misses)")
    parser.add_argument("--record", help="file of every run's figures (default: build/filter_spikes/CELL_CORNER.json)")
    parser.add_argument("--jobs", type=int, default=len(SETTINGS_PS), help="ngspice runs at once")
    arguments = parser.parse_args(argv)

    started = time.perf_counter()
    try:
        corner = char.pick_corners([arguments.corner or os.environ.get("SIGNOFF_CORNER", "")])[0]
        models = char.kit_models(corner)
        header = models.header + f"\n.temp {corner.temp:g}"
        if os.environ.get("SIGNOFF_HEADER") and not arguments.netlist:
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlists = [Path(path) for path in arguments.netlist]
        if not netlists:
            netlists = [Path(os.environ.get("SIGNOFF_NETLIST") or ROOT / "build" / "extracted" / f"{arguments.cell}.spice")]
        for netlist in netlists:
            if not netlist.is_file():
                raise SpikeError(f"no netlist at {netlist}")
        work = Path(arguments.work or os.environ.get("SIGNOFF_DIR") or WORK / corner.name / arguments.cell)
        bench = Bench(arguments.cell, header, netlists, corner.vdd, models.spiceinit, work)
        result = run(bench, jobs=arguments.jobs)
        figures, misses = report(FILTERS[arguments.cell], corner.name, corner.vdd, result)
        write_misses(arguments.misses or WORK / f"{arguments.cell}_{corner.name}.misses", corner.name, arguments.cell, misses)
        write_record(arguments.record or WORK / f"{arguments.cell}_{corner.name}.json", bench, corner.name, result)
    except (SpikeError, char.CharacterizeError, OSError) as error:
        print(f"filter_spikes: {error}", file=sys.stderr)
        return 1
    for line in misses:
        print(f"miss: {line}")
    print("\n".join(figures))
    print(f"ngspice runs: {bench.runs}, {time.perf_counter() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
