import math
import sys

GRID = 0.005
A_N, A_P = 5.456, 10.89  # mV um
GM_ID = {"pair": 14.3, "diode": 17.7, "bleed": 7.0, "pmirror": 7.0}


def snap(value):
    return round(value / GRID) * GRID


def split(width, finger_max=4.0):
    nf = max(1, math.ceil(width / finger_max - 1e-9))
    return snap(width / nf), nf


def hc(fraction, length, ratio, tail_nf=18, density=1.0, pmos_density=2.0):
    half = tail_nf / 2  # uA per side
    diode = fraction * half
    settings = {}
    w, nf = split(diode / density * length)
    settings |= {f"{name}.{key}": value for name in ("M3", "M4") for key, value in (("w", w), ("l", length), ("nf", nf))}
    w8, nf8 = split(ratio * diode / density * length)
    settings |= {f"{name}.{key}": value for name in ("M8", "M9") for key, value in (("w", w8), ("l", length), ("nf", nf8))}
    wb, nfb = split((1 - fraction) * half / 2.0 * 1.0)
    settings |= {f"{name}.{key}": value for name in ("M19", "M20") for key, value in (("w", wb), ("nf", nfb))}
    wp, nfp = split(ratio * diode / pmos_density)
    settings |= {f"{name}.{key}": value for name in ("M10", "M11") for key, value in (("w", wp), ("nf", nfp))}
    settings["M5.nf"] = tail_nf
    area3 = w * nf * length
    area8 = w8 * nf8 * length
    area_p = wp * nfp * 1.0
    area_b = wb * nfb * 4.0
    pair = A_P * math.sqrt(2 / 40)
    loads = fraction * GM_ID["diode"] / GM_ID["pair"] * A_N * math.sqrt(2 / area3 + 2 / area8)
    bleed = (1 - fraction) * GM_ID["bleed"] / GM_ID["pair"] * A_N * math.sqrt(2 / area_b)
    pmirror = fraction * GM_ID["pmirror"] / GM_ID["pair"] * A_P * math.sqrt(2 / area_p)
    sigma = math.sqrt(pair**2 + loads**2 + bleed**2 + pmirror**2)
    return settings, {"pair": pair, "loads": loads, "bleed": bleed, "pmirror": pmirror, "sigma": sigma}


if __name__ == "__main__":
    fraction, length, ratio = (float(item) for item in sys.argv[1:4])
    tail = int(sys.argv[4]) if len(sys.argv) > 4 else 18
    settings, budget = hc(fraction, length, ratio, tail)
    if "-b" in sys.argv:
        print(" ".join(f"{key}={value:.2f}" for key, value in budget.items()))
    else:
        print(" ".join(f"{key}={value:g}" for key, value in settings.items()))
