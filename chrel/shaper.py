"""CITIROC fast shaper, the stimulus of every bench."""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from chrel import fields

KEYS = ("rs_ohm", "cs_pf", "rf_ohm", "cf_ff", "tau_ns", "peak_mhz", "peak_gain", "sipm_rise_ns", "sipm_fall_ns")
TOLERANCE = 1e-3  # relative, between the stated and the recomputed figures

# IDEAL AMPLIFIER
# A bare high-gain VCVS lets the timestep collapse at the start of some runs. A pole at 1 MHz
# (1 THz gain-bandwidth) keeps the loop solvable and leaves the 10.6 MHz band-pass untouched.
AMPLIFIER_GAIN = 1e6
AMPLIFIER_POLE_HZ = 1e6
POLE_RESISTOR = 1e3
POLE_CAPACITOR = 1 / (2 * math.pi * POLE_RESISTOR * AMPLIFIER_POLE_HZ)

PEAK_STEP = 10e-12
PEAK_SPAN = 200e-9

# AC CROSS-CHECK
AC_DECADES = 2  # each side of the recomputed peak
AC_POINTS = 1000  # per decade, so a sweep point lies within 0.12 % of the peak
AC_FIGURES = ("peak_gain", "peak_hz", "low_hz", "high_hz")
AC_FIGURE = re.compile(r"^\s*(\w+)\s*=(.*)$")
AC_FAILURE = re.compile(r"error|fatal|abort|failed|no such|not available|singular|too small", re.I)


class ShaperError(Exception):
    pass


@dataclass(frozen=True)
class Shaper:
    rs: float  # ohm
    cs: float  # F
    rf: float  # ohm
    cf: float  # F
    tau: float  # stated, s
    peak_hz: float  # stated
    gain: float  # stated peak gain
    rise: float  # SiPM pulse, s
    fall: float
    source: str = "shaper"

    @property
    def tau_in(self):
        return self.rs * self.cs

    @property
    def tau_out(self):
        return self.rf * self.cf

    def recomputed(self):
        return {
            "tau_in": self.tau_in,
            "tau_out": self.tau_out,
            "peak_hz": 1 / (2 * math.pi * self.tau_in),
            "gain": self.cs / self.cf / 2,
        }

    def check(self):
        """Stop unless both time constants, the peak and the peak gain are the stated ones."""
        found = self.recomputed()
        stated = {"tau_in": self.tau, "tau_out": self.tau, "peak_hz": self.peak_hz, "gain": self.gain}
        words = {
            "tau_in": ("Rs Cs", 1e9, "ns"), "tau_out": ("Rf Cf", 1e9, "ns"),
            "peak_hz": ("the peak 1/(2 pi Rs Cs)", 1e-6, "MHz"), "gain": ("the peak gain (Cs/Cf)/2", 1, ""),
        }
        for key, value in found.items():
            error = abs(value - stated[key]) / abs(stated[key])
            if not error <= TOLERANCE:
                name, scale, unit = words[key]
                raise ShaperError(
                    f"{self.source}: {name} is {value * scale:.6g}{' ' + unit if unit else ''}, "
                    f"{error * 100:.3g} % from the stated {stated[key] * scale:.6g}"
                    f"{' ' + unit if unit else ''} (at most {TOLERANCE * 100:g} %)"
                )
        return found

    # TIME RESPONSE
    def _response(self, t, rate):
        # output of -(Cs/Cf) s tau/(1 + s tau)^2 for the input -exp(-rate t)
        tau = self.tau_in
        pole = 1 / tau
        a = -rate / (pole - rate) ** 2
        c = pole / (pole - rate)
        return (self.cs / self.cf) / tau * (a * math.exp(-rate * t) - a * math.exp(-pole * t)
                                            + c * t * math.exp(-pole * t))

    def pulse(self, t):
        """Output for a unit SiPM pulse, which is -(exp(-t/fall) - exp(-t/rise))."""
        if t <= 0:
            return 0.0
        return self._response(t, 1 / self.fall) - self._response(t, 1 / self.rise)

    def pulse_peak(self):
        return max(self.pulse(index * PEAK_STEP) for index in range(int(PEAK_SPAN / PEAK_STEP)))

    def amplitude(self, peak_v):
        """SiPM pulse amplitude that gives peak_v at the shaper output."""
        return peak_v / self.pulse_peak()

    # NETLIST
    def subcircuit(self):
        """The ideal block as an ngspice subcircuit: input, output and the baseline it rests at."""
        return "\n".join([
            ".subckt shaper sipm out base",
            f"Rs sipm ns {self.rs:.9g}",
            f"Cs ns ninv {self.cs:.9g}",
            f"Rf ninv out {self.rf:.9g}",
            f"Cf ninv out {self.cf:.9g}",
            f"Eamp namp 0 base ninv {AMPLIFIER_GAIN:.9g}",
            f"Rpole namp npole {POLE_RESISTOR:.9g}",
            f"Cpole npole 0 {POLE_CAPACITOR:.9g}",
            "Ebuffer out 0 npole 0 1",
            ".ends shaper",
        ])


def parse(data, source="shaper"):
    fields.table(ShaperError, source, data, KEYS, KEYS)
    value = {key: fields.number(ShaperError, source, key, data[key], positive=True) for key in KEYS}
    return Shaper(
        rs=value["rs_ohm"], cs=value["cs_pf"] * 1e-12, rf=value["rf_ohm"], cf=value["cf_ff"] * 1e-15,
        tau=value["tau_ns"] * 1e-9, peak_hz=value["peak_mhz"] * 1e6, gain=value["peak_gain"],
        rise=value["sipm_rise_ns"] * 1e-9, fall=value["sipm_fall_ns"] * 1e-9, source=source,
    )


def load(path):
    data = fields.read(ShaperError, path)
    if "shaper" not in data:
        raise ShaperError(f"{path}: no [shaper] table")
    return parse(data["shaper"], f"{path}: shaper")


def checked(path):
    shaper = load(path)
    shaper.check()
    return shaper


# AC CROSS-CHECK
def ac_deck(shaper, baseline=0.0):
    """AC run of the subcircuit alone, printing the peak and both -3 dB points of |v(out)|/|v(sipm)|."""
    centre = shaper.recomputed()["peak_hz"]
    start, stop = centre / 10**AC_DECADES, centre * 10**AC_DECADES
    return "\n".join([
        "shaper ac: peak and -3 dB points of the ideal fast shaper",
        "",
        f"Vsipm sipm 0 DC {baseline:.9g} AC 1",
        f"Vbase base 0 DC {baseline:.9g}",
        "Xshaper sipm out base shaper",
        "",
        shaper.subcircuit(),
        "",
        f".ac dec {AC_POINTS} {start:.6g} {stop:.6g}",
        "",
        ".control",
        "run",
        "let gain = mag(v(out))/mag(v(sipm))",
        "meas ac gmax max gain",
        "meas ac fmax max_at gain",
        "let level = gmax/sqrt(2)",
        "meas ac flow when gain=$&level rise=1",
        "meas ac fhigh when gain=$&level fall=1",
        "let peak_gain = gmax",
        "let peak_hz = fmax",
        "let low_hz = flow",
        "let high_hz = fhigh",
        "set numdgt=9",
        *[f"print {name}" for name in AC_FIGURES],
        ".endc",
        ".end",
        "",
    ])


def read_ac(text, where="ngspice"):
    """Peak gain, peak frequency and tau from the printout of ac_deck."""
    figures = {}
    for line in text.splitlines():
        if AC_FAILURE.search(line):
            raise ShaperError(f"{where}: ngspice reported: {line.strip()}")
        match = AC_FIGURE.match(line)
        if not match or match[1] not in AC_FIGURES:
            continue
        name, value = match[1], match[2].strip()
        if name in figures:
            raise ShaperError(f"{where}: figure {name} is printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise ShaperError(f"{where}: figure {name} is not a number: {value!r}") from None
        if not math.isfinite(figures[name]) or figures[name] <= 0:
            raise ShaperError(f"{where}: figure {name} must be a positive number, not {value!r}")
    missing = [name for name in AC_FIGURES if name not in figures]
    if missing:
        raise ShaperError(f"{where}: no figure {missing[0]}")
    if not figures["low_hz"] < figures["peak_hz"] < figures["high_hz"]:
        raise ShaperError(f"{where}: the -3 dB points do not lie either side of the peak")

    # both -3 dB points of -(Cs/Cf) s tau/(1 + s tau)^2 lie at (sqrt 2 -/+ 1)/(2 pi tau)
    return {
        "gain": figures["peak_gain"],
        "peak_hz": figures["peak_hz"],
        "tau": 1 / (math.pi * (figures["high_hz"] - figures["low_hz"])),
    }


def run_ac(shaper, folder, baseline=0.0):
    """Simulate ac_deck with ngspice on one thread in folder and read its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "ac.spice"
    deck.write_text(ac_deck(shaper, baseline))
    log = folder / "ac.log"
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True)
    except FileNotFoundError:
        raise ShaperError("ngspice is not on PATH") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise ShaperError(f"{log}: ngspice ended with status {result.returncode}")
    return read_ac(text, str(log))
