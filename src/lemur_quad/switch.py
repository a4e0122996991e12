"""Switch quad equations in plain units: ohm, farad, volt, hertz."""

import math

LO_HZ = 5.24e9

# fundamental of a +/-1 square wave is 4/pi, and half of it lands at the IF
IDEAL_GAIN = 2 / math.pi


def _check(ron, source, load):
    if ron < 0 or source < 0:
        raise ValueError(f"Ron ({ron} ohm) and the source ({source} ohm) must not be negative")
    if load <= 0:
        raise ValueError(f"the load ({load} ohm) must be positive")


def loss(ron, source, load):
    """Voltage divider of one switch state: source and load are differential, Ron is one switch.

    Two switches are on in series in the differential path at any time. A source of 0 refers
    the result to the mixer's RF pins.
    """
    _check(ron, source, load)
    return load / (source + 2 * ron + load)


def gain(ron, source, load):
    """Voltage conversion gain of the quad in voltage mode, IF over RF."""
    return IDEAL_GAIN * loss(ron, source, load)


def gain_db(ron, source, load):
    return 20 * math.log10(gain(ron, source, load))


def noise_figure_db(ron, source):
    """Double-sideband noise figure: the 3 dB floor of RF and image folding, plus the switches' thermal noise."""
    if ron < 0 or source <= 0:
        raise ValueError(f"Ron ({ron} ohm) must not be negative and the source ({source} ohm) must be positive")
    return 10 * math.log10(2 * (source + 2 * ron) / source)


def drive_current(cgg, swing, frequency=LO_HZ):
    """Mean supply current that charges the gate capacitance cgg through swing once a period."""
    if cgg < 0 or swing < 0 or frequency <= 0:
        raise ValueError(f"Cgg ({cgg} F) and swing ({swing} V) must not be negative, and the frequency "
                         f"({frequency} Hz) must be positive")
    return cgg * swing * frequency
