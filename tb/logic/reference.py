"""The band search and K-to-ICP rule worked from the fits, for the bench's expected answers."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.plant import Plant  # noqa: E402

REF_HZ = 50e6
COUNT_CYCLES = 2048
SEARCH_ORDER = (4, 1, 2, 3, 5, 6, 7, 0)


def counts(plant, band, code, n, volts):
    """FB count over 2048 REF cycles with VCTRL held at volts."""
    plant.band, plant.ng = band, code
    return COUNT_CYCLES * plant.f_input(volts) / (2 * n) / REF_HZ


def band_search(fits, n, code):
    """(band, difference) the search keeps at this NG code, or None."""
    plant = Plant(fits)
    low_level, high_level = fits["vref"]["lo"], fits["vref"]["hi"]
    best = None
    valid = None
    for band in range(len(fits["ring"]["bands"])):
        low = int(counts(plant, band, code, n, low_level))
        high = int(counts(plant, band, code, n, high_level))
        difference = high - low
        slope_ok = 111 <= difference <= 442
        rises = valid is None or (low > valid[0] and high > valid[1])
        if slope_ok and rises:
            if low <= 2048 <= high:
                error = abs(4096 - low - high) / difference
                if best is None or error < best[2]:
                    best = (band, difference, error)
            valid = (low, high)
            if low > 2048:
                break
    return None if best is None else best[:2]


def first_search(fits, n):
    """(code, band, difference) of the first NG code at which the band search finds a band."""
    for code in SEARCH_ORDER:
        found = band_search(fits, n, code)
        if found is not None:
            return code, found[0], found[1]
    return None


def icp_code(difference):
    return min(range(16), key=lambda code: (abs((94 + 16 * code) * difference - 42025), -code))


def fc_hz(fits, band, icp, n):
    """fc from Icp·R1·K/(2N) at the lock point, scaled from the design point (0.9 MHz at 20 uA,
    30 kOhm and 10 MHz/V)."""
    plant = Plant(fits)
    plant.band = band
    vctrl = plant.lock_voltage(2 * n * REF_HZ, band)
    step = 1e-3
    gain = (plant.f_ring_at(vctrl + step, band) - plant.f_ring_at(vctrl - step, band)) / (2 * step)
    drive = fits["pump"]["icp_a"][icp] * fits["filter"]["r1_ohm"] * gain / (2 * n)
    return 0.9e6 * drive / (20e-6 * 30e3 * 10e6)


def lock_voltage(fits, band, n):
    plant = Plant(fits)
    return plant.lock_voltage(2 * n * REF_HZ, band)
