import dataclasses
import math

import numpy as np

# BAND SEARCH, AS atc_bandsearch COUNTS
F_REF = 250e6
K = 14                  # count window of 2^K reference cycles
D_SEARCH = 16
PV_SETTINGS = 4
BAND_PV_FAST = 4
BAND_PV_SLOW = 59
BAND_LAST = 63
FINE_PRESET = 32
FINE_FAST = 16
FINE_SLOW = 48
COUNT_HIGH = (24 * 256 << K) // (256 * D_SEARCH)
COUNT_LOW = (16 * 256 << K) // (256 * D_SEARCH)

# RE-CENTRING
FINE_LOW = 4            # the fine codes a settled point may sit at between re-centring steps
FINE_HIGH = 60
# A band step is about 54 codes, so a neighbour reaches a point within 4..60 only when the
# point lies within 6 codes of a rail; 12 leaves room for the step's spread.
NEIGHBOUR_CODES = 12

PAIRS = (("cold", "cold"), ("hot", "hot"), ("cold", "hot"), ("hot", "cold"))


class SearchError(RuntimeError):
    pass


def count(frequency):
    """Divider edges in one count window at the search modulus."""
    return int(math.floor(frequency * 2 ** K / (D_SEARCH * F_REF)))


def count_error(frequency, n):
    """Count against the target N, in the logic's units; >= 0 at or above the target."""
    return count(frequency) * 256 * D_SEARCH - (int(round(n * 256)) << K)


def choose_pv(table):
    """PV whose bands 4 and 59 at fine 32 best centre 4.0-6.0 GHz; a tie keeps the lower PV.

    table(pv, band, fine) gives a frequency in Hz."""
    best, best_merit = None, None
    for pv in range(PV_SETTINGS):
        fast, slow = count(table(pv, BAND_PV_FAST, FINE_PRESET)), count(table(pv, BAND_PV_SLOW, FINE_PRESET))
        if fast * slow <= COUNT_HIGH * COUNT_LOW:
            merit = fast / COUNT_HIGH
        else:
            merit = COUNT_LOW / slow
        if best is None or merit > best_merit:
            best, best_merit = pv, merit
    return best


def search_band(table, pv, n):
    """Band that band search picks for N = n at PV pv: a binary search on the count's sign
    between bands 0 and 63 at fine 32, ending on the nearer of the last two bands.

    Bands 0 and 63 are asked for only when the search ends next to them. The frequency at
    fine 32 falls with the band, so an answer inside 1..62 implies that the search's range
    checks on bands 0 and 63 pass."""
    fast, slow = 0, BAND_LAST
    error_fast = error_slow = None
    while slow - fast > 1:
        middle = (fast + slow) >> 1
        error = count_error(table(pv, middle, FINE_PRESET), n)
        if error >= 0:
            fast, error_fast = middle, error
        else:
            slow, error_slow = middle, error
    if error_fast is None:
        error_fast = count_error(table(pv, 0, FINE_PRESET), n)
        if error_fast < 0:
            raise SearchError(f"N = {n}: band 0 lies below the target at PV {pv}")
    if error_slow is None:
        error_slow = count_error(table(pv, BAND_LAST, FINE_PRESET), n)
        if error_slow > 0:
            raise SearchError(f"N = {n}: band {BAND_LAST} lies above the target at PV {pv}")
    return fast if error_fast <= -error_slow else slow


def straddle_band(table, pv, n):
    """The same answer as search_band from the two bands around the target at fine 32 alone,
    starting from the band that the probes of bands 4 and 59 predict.

    The frequency at fine 32 falls with the band, so exactly one pair of neighbours
    straddles the target, and the binary search ends on it."""
    target = n * F_REF
    fast_probe, slow_probe = table(pv, BAND_PV_FAST, FINE_PRESET), table(pv, BAND_PV_SLOW, FINE_PRESET)
    share = (1 / target - 1 / fast_probe) / (1 / slow_probe - 1 / fast_probe)
    band = min(max(int(math.floor(BAND_PV_FAST + share * (BAND_PV_SLOW - BAND_PV_FAST))), 0), BAND_LAST - 1)
    tried = set()
    while band not in tried:
        tried.add(band)
        error_fast = count_error(table(pv, band, FINE_PRESET), n)
        error_slow = count_error(table(pv, band + 1, FINE_PRESET), n)
        if error_fast >= 0 > error_slow:
            return band if error_fast <= -error_slow else band + 1
        if error_fast < 0 and band > 0:
            band -= 1
        elif error_slow >= 0 and band < BAND_LAST - 1:
            band += 1
    raise SearchError(f"N = {n}: no two bands straddle the target at PV {pv}")


def search_kdco_khz(table, pv, band):
    """KDCO as band search writes it, kHz a code, from the counts at fine 16 and 48."""
    fast, slow = count(table(pv, band, FINE_FAST)), count(table(pv, band, FINE_SLOW))
    scale = int(F_REF / 1e3) * D_SEARCH
    kdco = ((fast - slow) * scale + (1 << (K + 4))) >> (K + 5)
    if fast <= slow or kdco == 0:
        raise SearchError(f"band {band} at PV {pv}: counts at fine 16 and 48 give no KDCO")
    return kdco


# OSCILLATOR GAIN AT A FREQUENCY

def period_slope(f_low_code, f_high_code):
    """Period added by one fine unit, s, from the frequencies at fine codes 4 and 60.

    The period is linear in the switched capacitance, so KDCO at a frequency f of the band
    is f^2 times this slope."""
    if not 0 < f_high_code < f_low_code:
        raise ValueError(f"fine code 60 ({f_high_code}) is not slower than code 4 ({f_low_code})")
    return (1 / f_high_code - 1 / f_low_code) / (FINE_HIGH - FINE_LOW)


def holds(f_low_code, f_high_code, target):
    """True when the band reaches target between fine codes 4 and 60."""
    return f_high_code <= target <= f_low_code


@dataclasses.dataclass
class BandGain:
    band: int
    f_code4: float
    f_code60: float

    @property
    def slope(self):
        return period_slope(self.f_code4, self.f_code60)

    def kdco(self, frequency):
        return frequency ** 2 * self.slope

    def holds(self, target):
        return holds(self.f_code4, self.f_code60, target)


def visited_bands(table, pv, band, target):
    """The band search's band, measured at fine codes 4 and 60, and the neighbour on the
    target's side where re-centring can leave the loop. The neighbour can hold the target
    within 4..60 only when the target lies within NEIGHBOUR_CODES of a rail. Fails when no
    band holds the target."""
    found = BandGain(band, table(pv, band, FINE_LOW), table(pv, band, FINE_HIGH))
    code = FINE_LOW + (1 / target - 1 / found.f_code4) / found.slope
    gains = [found] if found.holds(target) else []
    neighbour = None
    if code < FINE_LOW + NEIGHBOUR_CODES:
        neighbour = band - 1
    elif code > FINE_HIGH - NEIGHBOUR_CODES:
        neighbour = band + 1
    if neighbour is not None and 0 <= neighbour <= BAND_LAST:
        gain = BandGain(neighbour, table(pv, neighbour, FINE_LOW), table(pv, neighbour, FINE_HIGH))
        if gain.holds(target):
            gains.append(gain)
    if not gains:
        raise SearchError(f"no band near {band} holds {target / 1e9:.3f} GHz between fine codes "
                          f"{FINE_LOW} and {FINE_HIGH} at PV {pv}")
    return gains


# CALIBRATION AND RUN PAIRS

@dataclasses.dataclass
class EndPoint:
    """One DVFS point at one temperature end with the PV of the calibration temperature."""
    target: float
    pv: int
    band: int
    kdco_search_khz: object     # kHz a code as band search writes it; None at a run end
    gains: list

    def kdco_range(self):
        values = [gain.kdco(self.target) for gain in self.gains]
        return min(values), max(values)


def end_point(table, pv, target, search=search_band, calibrate=True):
    """The band search's band for target, the KDCO it writes (calibration ends only) and the
    bands re-centring may use."""
    band = search(table, pv, target / F_REF)
    kdco = search_kdco_khz(table, pv, band) if calibrate else None
    return EndPoint(target, pv, band, kdco, visited_bands(table, pv, band, target))


def temperature_ends(tables, targets, search=search_band):
    """PV at each end, and each target's end point for every (calibration, run) pair.

    tables maps "cold" and "hot" to a table(pv, band, fine). The run end takes the
    calibration end's PV, since PV is written only by calibration."""
    for end in ("cold", "hot"):
        if end not in tables:
            raise KeyError(f"no oscillator table at the {end} end")
    pvs = {end: choose_pv(tables[end]) for end in ("cold", "hot")}
    points = {}
    for calibration, run in PAIRS:
        pv = pvs[calibration]
        points[(calibration, run)] = (
            [end_point(tables[calibration], pv, target, search) for target in targets],
            [end_point(tables[run], pv, target, search, calibrate=run == calibration) for target in targets])
    return pvs, points


def pair_figures(model, calibrated, running):
    """(least bandwidth, greatest bandwidth, greatest peaking) of the model with the logic's
    gains from the calibration end's KDCO and the loop on the run end's, each at the same
    frequency. The run end's KDCO is taken at both the least and the greatest over the
    bands re-centring may use."""
    frequencies = np.array([point.target for point in calibrated])
    if [point.target for point in running] != list(frequencies):
        raise ValueError("calibration and run points are not at the same frequencies")
    calibration = np.array([point.kdco_search_khz * 1e3 for point in calibrated])
    figures = []
    for side in (0, 1):
        local = np.array([point.kdco_range()[side] for point in running])
        varied = dataclasses.replace(model, frequencies=frequencies, kdco_local=local,
                                     kdco_calibration=calibration)
        rows = varied.bandwidths()
        figures.append((min(row[1] for row in rows), max(row[1] for row in rows), max(row[2] for row in rows)))
    return min(row[0] for row in figures), max(row[1] for row in figures), max(row[2] for row in figures)


def worst(pairs):
    """Least bandwidth, greatest bandwidth and greatest peaking over {name: (bw_min, bw_max,
    peaking)}, each with the pair that gives it."""
    if not pairs:
        raise ValueError("no calibration and run pairs")
    low = min(pairs, key=lambda name: pairs[name][0])
    high = max(pairs, key=lambda name: pairs[name][1])
    peak = max(pairs, key=lambda name: pairs[name][2])
    return (pairs[low][0], low), (pairs[high][1], high), (pairs[peak][2], peak)
