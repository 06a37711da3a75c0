"""Critical resistance 2*sqrt(L/C) of a series RLC loop."""

import argparse
import math
import re
import sys

# Scale letters as ngspice reads them, so "m" is milli and only "meg" is mega
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

# ngspice takes any letters after a value, so "5x" is 5 there. We accept only
# a scale and a henry or farad unit, to catch typing errors in a bench.
VALUE = re.compile(r"([+-]?[0-9]+\.?[0-9]*|[+-]?\.[0-9]+)(e[+-]?[0-9]+)?(meg|[fpnumkgt])?(h|f)?", re.IGNORECASE)


def parse_value(text):
    """Positive finite value of a SPICE number such as 20n, 5pF or 1.5meg."""
    found = VALUE.fullmatch(text.strip())
    if not found:
        raise ValueError(f"{text!r} is not a value (a number with an optional scale {' '.join(SCALES)} "
                         "and unit H or F)")

    mantissa, exponent, scale, _ = found.groups()
    value = float(mantissa + (exponent or "")) * SCALES.get((scale or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is out of range")
    if value <= 0:
        raise ValueError(f"{text!r} must be above zero")
    return value


def critical_resistance(inductance, capacitance):
    """Series resistance in ohm at which the loop is critically damped."""
    for name, value in (("inductance", inductance), ("capacitance", capacitance)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} {value!r} must be finite and above zero")
    resistance = 2 * math.sqrt(inductance / capacitance)
    if not math.isfinite(resistance) or resistance <= 0:
        raise ValueError(f"critical resistance of {inductance!r} H and {capacitance!r} F is out of range")
    return resistance


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m peak_damper.damping",
                                     description="Print the critical resistance 2*sqrt(L/C) of a series RLC loop.")
    parser.add_argument("--inductance", required=True, help="loop inductance, for example 20n or 20nH")
    parser.add_argument("--capacitance", required=True, help="load capacitance, for example 5p or 5pF")
    arguments = parser.parse_args(argv)

    values = {}
    for option in ("inductance", "capacitance"):
        try:
            values[option] = parse_value(getattr(arguments, option))
        except ValueError as error:
            sys.exit(f"damping: --{option}: {error}")

    try:
        resistance = critical_resistance(values["inductance"], values["capacitance"])
    except ValueError as error:
        sys.exit(f"damping: {error}")
    print(f"critical_ohm = {resistance:.7g}")


if __name__ == "__main__":
    main()
