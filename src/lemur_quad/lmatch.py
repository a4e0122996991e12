"""L-match of the thesis on a 5 GHz WLAN passive mixer, section 4.1.3: a shunt inductor at the mixer and a series capacitor to the source."""

import argparse
import math
import sys
from dataclasses import dataclass

RF_HZ = 5.25e9

# a root of the quadratic is kept only if Re(Zin || ZL) lands this close to Rout
ROOT_TOLERANCE = 1e-6


class MatchError(ValueError):
    pass


@dataclass(frozen=True)
class Match:
    inductance: float
    resistance: float
    capacitance: float
    parallel: complex


def _check_loss(quality, resistance):
    if (quality is None) == (resistance is None):
        raise MatchError("give the inductor's loss as exactly one of Q and R")
    if quality is not None and quality <= 0:
        raise MatchError(f"Q must be positive, not {quality}")
    if resistance is not None and resistance < 0:
        raise MatchError(f"the inductor's series R must not be negative, not {resistance} ohm")


def inductor(inductance, frequency, quality=None, resistance=None):
    """Series impedance of an inductor whose loss is given as Q or as a series R."""
    _check_loss(quality, resistance)
    if inductance <= 0:
        raise MatchError(f"the inductance must be positive, not {inductance} H")
    reactance = 2 * math.pi * frequency * inductance
    return complex(reactance / quality if resistance is None else resistance, reactance)


def parallel(first, second):
    return first * second / (first + second)


def series_reactance(zin, zl, zout):
    """The reactance 1/(wC) that the series capacitor cancels, with Zin || ZL."""
    shunt = parallel(zin, zl)
    return shunt.imag + zout.imag, shunt


def inductances(zin, rout, frequency, quality=None, resistance=None):
    """Every inductance that makes Re(Zin || ZL) equal to rout, least first."""
    _check_loss(quality, resistance)

    # with Y = 1/Zin = g + jb and ZL = r0 + (s + j) X, the condition is a quadratic in X
    admittance = 1 / zin
    g, b = admittance.real, admittance.imag
    r0, s = (0.0, 1 / quality) if resistance is None else (resistance, 0.0)
    a = abs(admittance) ** 2 - g / rout
    square = a * (1 + s * s)
    linear = 2 * a * r0 * s + 2 * g * s - 2 * b - s / rout
    constant = a * r0 * r0 + 2 * g * r0 + 1 - r0 / rout
    if square == 0:
        roots = [] if linear == 0 else [-constant / linear]
    else:
        discriminant = linear * linear - 4 * square * constant
        if discriminant < 0:
            roots = []
        else:
            root = math.sqrt(discriminant)
            roots = [(-linear - root) / (2 * square), (-linear + root) / (2 * square)]

    found = []
    for reactance in roots:
        if reactance <= 0:
            continue
        inductance = reactance / (2 * math.pi * frequency)
        zl = inductor(inductance, frequency, quality, resistance)
        if abs(parallel(zin, zl).real - rout) <= ROOT_TOLERANCE * rout:
            found.append(inductance)
    return sorted(found)


def match(zin, zout, frequency=RF_HZ, inductance=None, quality=None, resistance=None):
    """The series C for a given inductor, or the least inductor and its C when inductance is None."""
    zin, zout = complex(zin), complex(zout)
    if frequency <= 0:
        raise MatchError(f"the frequency must be positive, not {frequency} Hz")
    if zout.real <= 0:
        raise MatchError(f"Rout must be positive, not {zout.real} ohm")
    if zin.real < 0 or zin == 0:
        raise MatchError(f"Zin = {zin} ohm is not a passive load")

    if inductance is None:
        candidates = inductances(zin, zout.real, frequency, quality, resistance)
        if not candidates:
            raise MatchError(f"no inductance brings Re(Zin || ZL) to Rout = {zout.real:g} ohm with Zin = {_text(zin)} ohm")
        for inductance in candidates:
            reactance, _ = series_reactance(zin, inductor(inductance, frequency, quality, resistance), zout)
            if reactance > 0:
                break
        else:
            raise MatchError(f"every inductance that brings Re(Zin || ZL) to Rout ({_nano(candidates)} nH) leaves "
                             "a capacitive reactance, so the series C would be negative")

    zl = inductor(inductance, frequency, quality, resistance)
    reactance, shunt = series_reactance(zin, zl, zout)
    if reactance <= 0:
        raise MatchError(f"Im(Zin || ZL) + Xout = {reactance:.3g} ohm with L = {inductance * 1e9:.4g} nH, "
                         "so the series C would be negative")
    return Match(inductance, zl.real, 1 / (2 * math.pi * frequency * reactance), shunt)


def _text(impedance):
    return f"{impedance.real:g} {'-' if impedance.imag < 0 else '+'} j{abs(impedance.imag):g}"


def _nano(values):
    return ", ".join(f"{value * 1e9:.4g}" for value in values)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lemur-quad match",
                                     description="L-match of the thesis: shunt L at the mixer, series C to the source")
    parser.add_argument("--rin", type=float, required=True, help="mixer input resistance, ohm")
    parser.add_argument("--xin", type=float, required=True, help="mixer input reactance, ohm")
    parser.add_argument("--rout", type=float, required=True, help="source resistance, ohm")
    parser.add_argument("--xout", type=float, default=0.0, help="source reactance, ohm")
    parser.add_argument("--frequency", type=float, default=RF_HZ, help="Hz")
    parser.add_argument("--inductance", type=float, help="fixed inductor, H; solved when left out")
    loss = parser.add_mutually_exclusive_group(required=True)
    loss.add_argument("--quality", type=float, help="inductor Q")
    loss.add_argument("--resistance", type=float, help="inductor series R, ohm")
    options = parser.parse_args(argv)
    try:
        result = match(complex(options.rin, options.xin), complex(options.rout, options.xout), options.frequency,
                       options.inductance, options.quality, options.resistance)
    except MatchError as error:
        print(f"lemur-quad match: {error}", file=sys.stderr)
        return 2
    print(f"L          {result.inductance * 1e9:.4f} nH ({'given' if options.inductance else 'solved'})")
    print(f"R of L     {result.resistance:.3f} ohm")
    print(f"C          {result.capacitance * 1e15:.2f} fF")
    print(f"Zin || ZL  {_text(complex(round(result.parallel.real, 3), round(result.parallel.imag, 3)))} ohm, "
          f"against Rout {options.rout:g} ohm")
    return 0
