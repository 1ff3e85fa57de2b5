from pathlib import Path

from bench import dco as dco_bench
from model import temperature

ENDS = {"cold": dco_bench.T_COLD, "hot": dco_bench.T_HOT}
TARGETS = (4.0e9, 6.0e9)
PASSES = 6
FAST_HZ = 8e9
# The ring slows as it warms, by at most 21 % from -40 to 125 C (ff), so the corner's own
# frequency is a floor for the cold end's guesses and 0.75 of it one for the hot end's.
PRIOR_SCALE = {"cold": 1.0, "hot": 0.75}


class Oscillator:
    """The transistor oscillator's frequency at one temperature, measured on demand.

    A search runs first on guesses where a code is not measured yet; every code it asked
    for is then measured in one stepped run of the dco bench's deck, and the search runs
    again, until it asks for nothing new. prior holds the corner's probes {pv: (band 4,
    band 59)}, which size the dwell of the end's own probes; known holds codes already
    measured at this end's temperature, {(pv, band, fine): Hz}."""

    def __init__(self, end, header, netlist, workdir, prior=None, known=None):
        self.end, self.temperature = end, ENDS[end]
        self.header, self.netlist = header, netlist
        self.workdir = Path(workdir) / f"temperature_{end}"
        self.prior = dict(prior or {})
        self.measured, self.asked = dict(known or {}), set()

    def guess(self, pv, band, fine):
        own = [self.measured.get((pv, b, dco_bench.PROBE_FINE)) for b in (dco_bench.LOW_BAND, dco_bench.HIGH_BAND)]
        if all(own):
            return dco_bench.guess_from_probes(*own)(pv, band, fine)
        if pv in self.prior:
            return PRIOR_SCALE[self.end] * dco_bench.guess_from_probes(*self.prior[pv])(pv, band, fine)
        return dco_bench.floor_frequency(pv, band, fine)

    def __call__(self, pv, band, fine):
        key = (pv, band, fine)
        if key in self.measured:
            return self.measured[key]
        self.asked.add(key)
        return self.guess(*key)

    def measure_asked(self):
        """Measure every code asked for; returns the number of ngspice runs."""
        points = sorted(self.asked)
        self.asked = set()
        # The time step follows a run's fastest code, so fast codes run on their own.
        fast = [point for point in points if self.guess(*point) > FAST_HZ]
        groups = [group for group in (fast, [point for point in points if point not in fast]) if group]
        for group in groups:
            found = dco_bench.sweep(group, self.header, self.netlist, self.workdir,
                                    guess=lambda *key: 0.95 * self.guess(*key), temperature=self.temperature)
            for point, (frequency, _) in zip(group, found):
                self.measured[point] = frequency
        return len(groups)


def measure_ends(header, netlist, workdir, targets=TARGETS, prior=None, corner_temperature=None):
    """PV at each end and the end points of every calibration and run pair, from the
    transistor oscillator at -40 and 125 C; also the number of codes measured, of runs and
    of PV probes taken from the corner's run.

    prior holds the corner's PV probes {pv: (band 4, band 59)} at fine 32. An end at the
    corner's temperature takes them as its own; the other end sizes its probes' dwell
    from them. Only the probes are shared: a code's frequency over a short window reads
    higher than over a long one after the code steps (doc/notes/model-bench-runtime.md),
    so an end's band and gain codes run in its own runs as before.
    """
    probes = {}
    for pv, (fast, slow) in (prior or {}).items():
        probes[(pv, dco_bench.LOW_BAND, dco_bench.PROBE_FINE)] = fast
        probes[(pv, dco_bench.HIGH_BAND, dco_bench.PROBE_FINE)] = slow
    tables = {}
    for end, degrees in ENDS.items():
        known = probes if corner_temperature is not None and degrees == corner_temperature else None
        tables[end] = Oscillator(end, header, netlist, workdir, prior, known)
    reused = sum(len(table.measured) for table in tables.values())
    runs = 0
    for table in tables.values():
        temperature.choose_pv(table)
        runs += table.measure_asked()
    for _ in range(PASSES):
        try:
            result = temperature.temperature_ends(tables, targets, temperature.straddle_band)
        except temperature.SearchError:
            # a guess sent the search astray; what it asked for is measured below
            result = None
        if not any(table.asked for table in tables.values()):
            if result is None:
                result = temperature.temperature_ends(tables, targets, temperature.straddle_band)
            counts = sum(len(table.measured) for table in tables.values()) - reused
            return (*result, counts, runs, reused)
        for table in tables.values():
            runs += table.measure_asked()
    raise SystemExit(f"model bench: the temperature ends' band search still asked for new codes after "
                     f"{PASSES} runs")


def report(pvs, points):
    """Print the bands used and the KDCO at fine codes 4 and 60 of each."""
    for end, pv in pvs.items():
        print(f"# {end} end ({ENDS[end]} C): calibration chooses PV {pv}")
    seen = set()
    for (calibration, run), (calibrated, running) in points.items():
        for end, row in ((calibration, calibrated), (run, running)):
            for point in row:
                key = (end, point.pv, point.target)
                if key in seen:
                    continue
                seen.add(key)
                bands = ", ".join(
                    f"band {gain.band} {gain.f_code60 / 1e9:.4f}-{gain.f_code4 / 1e9:.4f} GHz, KDCO "
                    f"{gain.kdco(gain.f_code4) / 1e6:.3f} MHz at code 4, {gain.kdco(gain.f_code60) / 1e6:.3f} "
                    f"at code 60, {gain.kdco(point.target) / 1e6:.3f} at the point" for gain in point.gains)
                written = "" if point.kdco_search_khz is None else f" and writes KDCO {point.kdco_search_khz} kHz"
                print(f"# {point.target / 1e9:.1f} GHz at the {end} end, PV {point.pv}: band search picks band "
                      f"{point.band}{written}; {bands}")


def pair_figures(model, points):
    """{pair name: (least bandwidth, greatest bandwidth, greatest peaking)} over the
    calibration and run pairs, printed as they are made."""
    pairs = {}
    for (calibration, run), (calibrated, running) in points.items():
        name = f"cal_{calibration}_run_{run}"
        pairs[name] = temperature.pair_figures(model, calibrated, running)
        low, high, peaking = pairs[name]
        print(f"bw_min_mhz_{name} = {low / 1e6:.6g}")
        print(f"bw_max_mhz_{name} = {high / 1e6:.6g}")
        print(f"peaking_db_{name} = {peaking:.6g}")
    return pairs
