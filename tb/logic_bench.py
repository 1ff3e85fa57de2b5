import json
import math
import os
import random
import time

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time

import plant as plant_model
from model import logic

T_REF_PS = 4000
CODE_DELAY = 10e-12    # codes read after the reference edge that registers them
THERM_DELAY = 100e-12  # comparator decision and latch after DIV
DIV_HIGH = 4           # DCO cycles of DIV high
RELEASE_EXTRA = 6      # DCO cycles the divider spends after release
FAST_AFTER = 8         # divider edges with the FDC off before the search clock takes over
SEED = 7
BIAS_CYCLES = 1024
LOCK_LIMIT_PPM = 200.0
HOP_SETTLE_S = 1e-6
LEAST_TRAIL_S = 150e-12  # the model's cold_trail row
JITTER_S = 5e-12         # the jitter row, against the phase at the reference edges over 256 periods
LOSS_PERIODS = 400
DRIFT_PERIODS = 20000    # -40 to 125 C in lock
PRESET_ALLOWANCE_HZ = 62e6
CAL_PERIODS = 400000   # one calibration with PV search takes about 300000
LOCK_PERIODS = 2000
HOP_WAIT = 512         # snapshot, drift conversion and band steps before the presets load

# REGISTERS
CMD, N_REG, MODE, CALMASK, BANDSTEP, PV_REG, STATUS, ERROR, DRIFT_LOW, DRIFT_HIGH, CODES = range(11)
TABLE = 0x40
C_CAL, C_RUN, C_HOP, C_STOP = 1, 2, 3, 4
S_IDLE, S_RUN, S_LOCK, S_ERROR = 1, 9, 10, 15

RESULTS = []


def n_word(n):
    nint = int(math.floor(n + 0.5))
    alpha = int(round((n - nint) * 256))
    return (nint << 8) | (alpha & 0xFF), nint, alpha


def signed(value, bits):
    return value - (1 << bits) if value & (1 << (bits - 1)) else value


class Case:
    def __init__(self, name):
        self.name = name
        self.failures = 0
        self.checks = 0
        self.figures = []
        self.notes = []

    def check(self, ok, what):
        self.checks += 1
        if not ok:
            self.failures += 1
            self.notes.append(what)
            cocotb.log.warning("%s: failed check: %s", self.name, what)

    def figure(self, text):
        self.figures.append(text)

    def close(self):
        RESULTS.append({"name": self.name, "checks": self.checks, "failures": self.failures,
                        "figures": self.figures, "missed": self.notes})
        path = os.environ.get("LOGIC_RESULTS")
        if path:
            with open(path, "w") as handle:
                json.dump(RESULTS, handle, indent=1)


# PLANT: OSCILLATOR, DIVIDER AND FDC FRONT END AROUND THE LOGIC

class Plant:
    """Drives div_clk, div_ld and therm from the loop model's blocks, event by event.

    While the divider runs with the FDC off (band search), a simulator clock at the
    counted modulus stands in for the event loop, restarted at every code change.
    """

    def __init__(self, dut, params, t_start):
        self.dut = dut
        self.dco = plant_model.Dco(params)
        steps = params["model"]["band_step_codes"]
        self.band_step = int(round(sum(steps.values()) / len(steps)))
        self.front = plant_model.Frontend(params)
        self.noise = self.front.noise
        self.rng = random.Random(SEED)
        self.t = t_start
        self.phase = self.rng.random()
        self.f = 0.0
        self.wander = 1.0
        self.next_reference = t_start
        self.held = True
        self.events = {}
        self.modulus = 0
        self.base = 0
        self.edge_phase = 0
        self.since_release = 0
        self.pre_before = 1
        self.therm_word = 0x3FF
        self.icp = 20
        self.searching = False
        self.counting = False      # the count on RUN, not band search, runs the search clock
        self.search_codes = None
        self.disturbance = None
        self.reference_gap = None   # (first missing reference edge, first edge back), s
        self.on_load = None    # called at the edge where the filter takes hop presets
        self.twin_log = None   # atc_filter's ports each period, for the model's twin
        self.command_pending = False  # from a HOP or STOP command to its load or the loop opening
        self.period = 0

        # records, one a reference period while the event loop runs
        self.ref_t, self.ref_phase, self.ref_code, self.ref_band, self.ref_lock = [], [], [], [], []
        self.loads = []        # reference edges at which the filter takes hop presets
        self.presets = []      # (t, f at the preset codes)
        self.div_periods = []  # (tau, base, tail, alpha_sample at tau)
        self.load_next = False

    # TIME
    def now(self):
        return get_sim_time(unit="fs") * 1e-15

    async def until(self, t):
        steps = int(round(t * 1e15)) - get_sim_time(unit="fs")
        if steps > 0:
            await Timer(steps, unit="fs")

    def advance(self, t):
        self.phase += self.f * (t - self.t)
        self.t = t

    def dco_time(self, phase):
        return self.t + (phase - self.phase) / self.f if self.f > 0 else math.inf

    def event_time(self, name):
        phase, delay, fixed = self.events[name]
        return fixed if fixed is not None else self.dco_time(phase) + delay

    def schedule(self, name, phase, delay=0.0):
        self.events[name] = (phase, delay, None)

    def freeze_passed(self):
        """Outputs whose oscillator edge has passed keep their time when the frequency changes."""
        for name, (phase, delay, fixed) in list(self.events.items()):
            if fixed is None and phase <= self.phase and self.f > 0:
                self.events[name] = (phase, delay, self.dco_time(phase) + delay)

    # MAIN LOOP
    async def run(self):
        dut = self.dut
        while True:
            if self.searching:
                await self.search()
                continue
            t_code = self.next_reference + CODE_DELAY
            name, t_next = "code", t_code
            for event in self.events:
                when = self.event_time(event)
                if when < t_next:
                    name, t_next = event, when
            await self.until(t_next)
            self.advance(t_next)
            if name == "code":
                self.code_event()
            else:
                del self.events[name]
                getattr(self, f"on_{name}")()
            if not self.searching and dut.div_rst_n.value == 1 and self.since_release >= FAST_AFTER \
                    and dut.fdc_on.value == 0 and dut.pre.value == 1:
                self.start_search()

    def code_event(self):
        dut = self.dut
        t_ref = self.next_reference
        if self.reference_gap is not None and self.reference_gap[0] - 1e-13 <= t_ref < self.reference_gap[1] - 1e-13:
            self.next_reference = self.reference_gap[1]
            return
        self.next_reference += plant_model.T_REF
        self.period += 1
        if self.disturbance is not None:
            self.disturbance(self)
        self.freeze_passed()

        pv, band = int(dut.pv.value), int(dut.cb.value)
        fine = bin(int(dut.ft.value)).count("1")
        self.icp = int(dut.icp.value)
        wander = self.noise.fm_factor()
        self.wander = wander
        self.f = self.dco.frequency(pv, band, fine) * wander
        if self.load_next:
            if self.on_load is not None:
                self.on_load(self)
                self.f = self.dco.frequency(pv, band, fine) * wander
            self.loads.append(t_ref)
            self.presets.append((t_ref, self.f / wander))
            self.command_pending = False
        self.load_next = int(dut.ctrl.load.value) == 1

        self.ref_t.append(t_ref)
        self.ref_phase.append(self.phase - self.f * CODE_DELAY)
        self.ref_code.append(fine)
        self.ref_band.append(band)
        self.ref_lock.append(int(dut.lock.value))
        if int(dut.fdc_on.value) == 0:
            self.command_pending = False
        if self.twin_log is not None:
            self.twin_log.append(filter_ports(dut) | {"pending": int(self.command_pending)})
        if int(dut.pre.value) == 0:
            self.front.reference_edge(t_ref)
        else:
            self.front.hold()

        running = int(dut.div_rst_n.value) == 1
        if running and self.held:
            self.held = False
            self.since_release = 0
            released = math.floor(self.phase - self.f * CODE_DELAY) + 1
            self.base = int(dut.base.value)
            self.modulus = self.base + 9
            self.ld_phase = released + RELEASE_EXTRA - 1 + self.base
            self.schedule("ld", self.ld_phase)
        elif not running and not self.held:
            self.hold_divider()

    def runt_at(self, t):
        """One more reference edge at t, which must lie after the next code event."""
        self.events["runt"] = (0.0, 0.0, t + CODE_DELAY)
        self.runt_edge = t

    def on_runt(self):
        # the phase detector takes the runt like any edge, and the logic steps on it too
        dut = self.dut
        self.freeze_passed()
        if int(dut.pre.value) == 0:
            self.front.reference_edge(self.runt_edge)
        fine = bin(int(dut.ft.value)).count("1")
        self.f = self.dco.frequency(int(dut.pv.value), int(dut.cb.value), fine) * self.wander

    def hold_divider(self):
        self.held = True
        self.events.clear()
        self.dut.div_plant.value = 0
        self.dut.div_ld.value = 0

    def on_ld(self):
        dut = self.dut
        # the reference watchdog holds the divider between reference edges
        if int(dut.div_rst_n.value) == 0:
            self.hold_divider()
            return
        tail = int(dut.tail.value)
        dut.div_ld.value = 1
        self.edge_phase = self.ld_phase + tail
        self.modulus = self.base + tail
        self.schedule("div", self.edge_phase, self.front.divider_delay(self.modulus))
        self.last_tail = tail

    def on_div(self):
        dut = self.dut
        self.pre_before = int(dut.pre.value)
        dut.div_plant.value = 1
        dut.div_ld.value = 0
        self.since_release += 1
        self.therm_word = self.front.sample(self.t, self.icp, self.pre_before == 1)
        self.events["therm"] = (0, 0, self.t + THERM_DELAY)
        edge = self.edge_phase
        self.schedule("fall", edge + DIV_HIGH, self.front.divider_delay(self.modulus))
        self.tau = self.t

    def on_fall(self):
        self.dut.div_plant.value = 0

    def on_therm(self):
        dut = self.dut
        dut.therm.value = self.therm_word
        if int(dut.pre.value) == 0:
            self.front.discharge(self.f, self.icp)
        self.base = int(dut.base.value)
        self.div_periods.append((self.tau, self.base, self.last_tail, signed(int(dut.ctrl.alpha_sample.value), 8)))
        self.ld_phase = self.edge_phase + self.base
        self.schedule("ld", self.ld_phase, self.front.divider_delay(self.modulus))

    # SEARCH CLOCK
    def start_search(self):
        self.events.clear()
        self.dut.div_ld.value = 0
        self.search_codes = None
        self.searching = True
        self.counting = int(self.dut.ctrl.seq_counting.value) == 1

    async def search(self):
        dut = self.dut
        codes = (int(dut.pv.value), int(dut.cb.value), int(dut.ft.value), int(dut.base.value) + int(dut.tail.value))
        if codes != self.search_codes:
            f = self.dco.frequency(codes[0], codes[1], bin(codes[2]).count("1"))
            self.search_codes = codes
            dut.search_half.value = codes[3] / f / 2 * 1e12 if f > 0 else 0.0
            dut.search_on.value = 1
        await First(ValueChange(dut.cb), ValueChange(dut.ft), ValueChange(dut.pv), ValueChange(dut.div_rst_n),
                    ValueChange(dut.base), ValueChange(dut.tail))
        if int(dut.div_rst_n.value) == 0:
            dut.search_on.value = 0
            self.searching = False
            # the filter stays open through the count on RUN, and QNC keeps its last sample
            if self.twin_log is not None and not self.counting:
                self.twin_log.clear()
            now = self.now()
            self.t = now
            periods = math.ceil((now - CODE_DELAY - self.next_reference) / plant_model.T_REF)
            self.next_reference += max(periods, 0) * plant_model.T_REF
            self.f = self.dco.frequency(int(dut.pv.value), int(dut.cb.value), bin(int(dut.ft.value)).count("1"))
            self.hold_divider()

    # FIGURES FROM THE RECORDS
    def error_ppm(self, n, periods=64):
        return plant_model.mean_error_ppm(self.ref_phase, n, periods)

    def phases_since(self, t):
        return [p for when, p in zip(self.ref_t, self.ref_phase) if when >= t]


# FILTER TWIN
# Sampled 10 ps after a reference edge: y, e_hat, alpha and run are what that edge took,
# since they move only on DIV, and the sequencer's outputs are what the next edge takes.
# The one exception is the edge that opens the loop: it resets fdc_on through div_rst_n
# just after the filter has taken it high.

def filter_ports(dut):
    ctrl = dut.ctrl
    return {"y": ctrl.y.value.to_signed(), "e_hat": ctrl.e_hat.value.to_signed(),
            "alpha": ctrl.alpha_sample.value.to_signed(), "run": int(ctrl.fdc_on.value),
            "released": int(ctrl.div_rst_n.value),
            "load": int(ctrl.load.value), "enable": int(ctrl.recentre_enable.value),
            "reload": int(ctrl.reload_enable.value),
            "kp": int(ctrl.kp.value), "ki": int(ctrl.ki.value), "fine_preset": int(ctrl.filter.fine_preset.value),
            "band_preset": int(ctrl.filter.band_preset.value), "band_step": int(ctrl.band_step.value),
            "code": int(ctrl.code.value), "band": int(ctrl.cb.value), "lock": int(ctrl.lock.value),
            "recentred": int(ctrl.recentre.value), "clamp": int(ctrl.clamp.value),
            "settled": int(ctrl.seq.settled.value), "end_code": int(ctrl.end_code.value),
            "end_code_last": int(ctrl.end_code_last.value),
            "hold": int(ctrl.hold.value)}


def twin_replay(rows):
    """The model's filter twin on the RTL's own inputs: periods whose code or band differ,
    and periods where the model's re-centring gate differs from the sequencer's. The model
    hops at the load edge and has no STOP, so the gate is not compared from such a command to
    its load or to the loop opening, while the sequencer writes back and converts."""
    if len(rows) < 2:
        raise ValueError("twin_replay: need two periods")
    first = rows[0]
    twin = logic.Filter(first["kp"], first["ki"], first["fine_preset"], band_preset=first["band_preset"])
    gate = logic.RecentreGate()
    codes = gates = 0
    for previous, row in zip(rows, rows[1:]):
        twin.kp, twin.ki = previous["kp"], previous["ki"]
        twin.fine_preset, twin.band_preset = previous["fine_preset"], previous["band_preset"]
        twin.recentre_enable, twin.band_step = bool(previous["enable"]), previous["band_step"]
        twin.reload_enable = bool(previous["reload"])
        opened = previous["run"] and previous["released"] and not row["released"]
        twin.step(row["y"], row["e_hat"], row["alpha"], bool(row["run"] or opened), load=bool(previous["load"]),
                  end_code=bool(row["end_code"] and previous["end_code_last"]), hold=bool(previous["hold"]))
        codes += twin.code != row["code"] or twin.band != row["band"]
        if previous["load"] or not (row["run"] or opened):
            gate.preset(settled=bool(row["settled"]))
        enable = gate.step(bool(row["lock"]), bool(row["recentred"]), bool(row["clamp"]),
                           bool(row["end_code"] and (row["run"] or opened)))
        gates += enable != (bool(row["enable"]), bool(row["reload"])) and not previous["pending"]
    return codes, gates


# BUS

class Bus:
    def __init__(self, dut):
        self.dut = dut

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.sel.value, dut.we.value, dut.addr.value, dut.wdata.value = 1, 1, address, data
        await FallingEdge(dut.clk_ref)
        dut.sel.value, dut.we.value = 0, 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.sel.value, dut.we.value, dut.addr.value = 1, 0, address
        await Timer(10, unit="ps")
        value = int(dut.rdata.value)
        dut.sel.value = 0
        return value

    async def state(self):
        status = await self.read(STATUS)
        return status & 0xF | (status >> 10 & 1) << 4

    async def wait_state(self, wanted, periods, poll=16):
        """Polls STATUS until the state is one of wanted; the state seen last."""
        wanted = (wanted,) if isinstance(wanted, int) else tuple(wanted)
        seen = None
        for _ in range(0, periods, poll):
            seen = await self.state()
            if seen in wanted:
                return seen
            await Timer(poll * T_REF_PS, unit="ps")
        return seen

    async def entry(self, index):
        return [await self.read(TABLE + 8 * index + word) for word in range(6)]

    async def drift(self):
        low, high = await self.read(DRIFT_LOW), await self.read(DRIFT_HIGH)
        return signed(((high & 0xFF) << 16) | low, 24)


# SET-UP

def params():
    return plant_model.load(os.environ.get("PLANT", os.path.join(os.path.dirname(__file__), "..", "tests",
                                                                  "cases", "plant_tt.json")))


async def start(dut):
    """Reset, clocks and plant; returns (bus, plant) once the bias wait has ended."""
    dut.rst_n.value = 0
    dut.sel.value, dut.we.value, dut.addr.value, dut.wdata.value = 0, 0, 0, 0
    dut.div_plant.value, dut.div_ld.value, dut.therm.value = 0, 0, 0x3FF
    dut.search_on.value = 0
    await Timer(1, unit="ns")
    await RisingEdge(dut.clk_ref)
    plant = Plant(dut, params(), get_sim_time(unit="fs") * 1e-15)
    plant.task = cocotb.start_soon(plant.run())
    await Timer(3 * T_REF_PS, unit="ps")
    dut.rst_n.value = 1
    bus = Bus(dut)
    await Timer((BIAS_CYCLES + 4) * T_REF_PS, unit="ps")

    # software writes the band step that the block benches measured
    await bus.write(BANDSTEP, plant.band_step)
    return bus, plant


async def stop(plant):
    plant.task.cancel()
    plant.dut.search_on.value = 0
    await Timer(T_REF_PS, unit="ps")


async def calibrate_and_lock(bus, n, case):
    word, _, _ = n_word(n)
    await bus.write(N_REG, word)
    await bus.write(CMD, C_CAL)
    reached = await wait_lock(bus, CAL_PERIODS)
    case.check(reached == S_LOCK, f"N = {n:.4f}: lock reached (state {reached})")
    return reached


async def wait_lock(bus, calibration):
    """Calibration or preset, then lock within LOCK_PERIODS of the loop closing."""
    reached = await bus.wait_state((S_RUN, S_LOCK, S_ERROR), calibration, poll=256)
    if reached == S_RUN:
        reached = await bus.wait_state((S_LOCK, S_ERROR), LOCK_PERIODS)
    return reached


async def settle_lock(bus, periods=256):
    await Timer(periods * T_REF_PS, unit="ps")


def phase_wander(phases, n):
    """Output phase at the reference edges in cycles, less its mean and mean frequency error."""
    phases = np.asarray(phases, dtype=float)
    if len(phases) < 16 or not np.all(np.isfinite(phases)):
        raise ValueError("phase_wander: need 16 or more finite phases")
    index = np.arange(len(phases))
    theta = phases - n * index
    return theta - np.polyval(np.polyfit(index, theta, 1), index)


def phase_tone(phases, n):
    """Largest tone of the output phase at the reference edges, dBc and Hz, from a
    Hann-windowed spectrum."""
    theta = 2 * np.pi * phase_wander(phases, n)
    window = np.hanning(len(theta))
    spectrum = np.abs(np.fft.rfft(theta * window)) * 2 / window.sum()
    freqs = np.fft.rfftfreq(len(theta), T_REF_PS * 1e-12)
    keep = np.flatnonzero(freqs > 2 / (len(theta) * T_REF_PS * 1e-12))
    index = keep[np.argmax(spectrum[keep])]
    return float(20 * np.log10(spectrum[index] / 2)), float(freqs[index])


# CASES

@cocotb.test()
async def cold_start(dut):
    """Calibration then lock at 4.0, 5.0 and 6.0 GHz."""
    for n in (16.0, 20.0, 24.0):
        case = Case(f"cold_start_{n * 0.25:.1f}ghz")
        bus, plant = await start(dut)
        target = n * plant_model.F_REF
        pv_expected = plant.dco.expected_pv()
        band_expected = plant.dco.expected_band(pv_expected, target)
        kdco_expected = plant.dco.kdco(pv_expected, band_expected)

        await calibrate_and_lock(bus, n, case)
        await settle_lock(bus)
        pv = await bus.read(PV_REG)
        entry = await bus.entry(0)
        codes = await bus.read(CODES)
        status = await bus.read(STATUS)
        band, kdco_khz = (entry[1] >> 8) & 0x3F, entry[2]
        error = plant.error_ppm(n)
        kp, ki = logic.normalised_gains(kdco_khz)

        case.check(pv == pv_expected and int(dut.pv.value) == pv_expected, f"PV {pv}, expected {pv_expected}")
        case.check(band == band_expected, f"band {band}, nearest at fine 32 is {band_expected}")
        # one count of the 2^14-cycle window at D = 16 is 7.6 kHz of KDCO
        case.check(abs(kdco_khz - kdco_expected / 1e3) <= 3 * 7.63, f"KDCO {kdco_khz} kHz, oscillator {kdco_expected / 1e3:.1f}")
        case.check(entry[3] == (kp << 8 | ki), f"Kp, Ki {entry[3] >> 8}, {entry[3] & 0xFF}, twin {kp}, {ki}")
        case.check(status & 0x10 and (status & 0xF) == S_LOCK and int(dut.lock.value) == 1, f"status {status:#06x}")
        case.check((codes >> 8) & 0x3F == int(dut.cb.value), "CODES band matches the DCO")
        case.check(abs(error) < LOCK_LIMIT_PPM, f"frequency error {error:.1f} ppm")
        # the fine code, 16-period errors and the largest tone over the 256 periods in lock
        codes_held = plant.ref_code[-256:]
        errors_16 = np.array([plant_model.mean_error_ppm(plant.ref_phase[:len(plant.ref_phase) - back], n, 16)
                              for back in range(0, 240)])
        tone_dbc, tone_hz = phase_tone(plant.ref_phase[-256:], n)
        wander_s = np.std(phase_wander(plant.ref_phase[-256:], n)) / target
        case.check(wander_s <= JITTER_S, f"phase wander {wander_s * 1e12:.2f} ps rms against {JITTER_S * 1e12:.1f}")
        case.figure(f"pv {pv} band {band} kdco_khz {kdco_khz} (oscillator {kdco_expected / 1e3:.1f}) "
                    f"error_ppm {error:.1f} codes {min(codes_held)}..{max(codes_held)} "
                    f"error_16_ppm rms {np.sqrt(np.mean(errors_16 ** 2)):.0f} worst {np.max(np.abs(errors_16)):.0f} "
                    f"tone_dbc {tone_dbc:.1f} at {tone_hz / 1e6:.1f} MHz "
                    f"phase_rms_ps {wander_s * 1e12:.2f}")
        case.close()
        await stop(plant)


@cocotb.test()
async def fraction_at_band_edge(dut):
    """alpha = +0.45 and -0.45 where the settled fine code sits nearest a rail."""
    probe = plant_model.Dco(params())
    pv = probe.expected_pv()
    for sign in (1, -1):
        best = None
        for nint in range(17, 24):
            n = nint + sign * 0.45
            word, _, alpha = n_word(n)
            n = nint + alpha / 256
            band = probe.expected_band(pv, n * plant_model.F_REF)
            fine = probe.fine_for(pv, band, n * plant_model.F_REF)
            margin = min(fine, plant_model.FINE_UNITS - fine)
            if best is None or margin < best[0]:
                best = (margin, n, fine)
        _, n, fine_expected = best
        case = Case(f"alpha_{'plus' if sign > 0 else 'minus'}_0.45")
        bus, plant = await start(dut)
        await calibrate_and_lock(bus, n, case)
        await settle_lock(bus)
        error = plant.error_ppm(n)
        codes = plant.ref_code[-64:]
        fine_mean = sum(codes) / len(codes)
        case.check(int(dut.lock.value) == 1, "lock asserted")
        case.check(abs(error) < LOCK_LIMIT_PPM, f"frequency error {error:.1f} ppm")
        case.check(abs(fine_mean - fine_expected) < 2.0, f"mean fine code {fine_mean:.1f}, oscillator {fine_expected:.1f}")
        trail = min(plant.front.trails[-64:])
        case.check(trail >= LEAST_TRAIL_S, f"least trail {trail * 1e12:.0f} ps against {LEAST_TRAIL_S * 1e12:.0f}")
        case.figure(f"N {n:.4f} fine_mean {fine_mean:.1f} (oscillator {fine_expected:.1f}) error_ppm {error:.1f} "
                    f"least_trail_ps {trail * 1e12:.0f}")
        case.close()
        await stop(plant)


async def held_open(dut, periods, case, what):
    bad = 0
    for _ in range(periods):
        await FallingEdge(dut.clk_ref)
        bad += not (dut.div_rst_n.value == 0 and dut.pre.value == 1 and dut.fdc_on.value == 0 and dut.lock.value == 0)
    case.check(bad == 0, f"{what}: loop held open with no lock ({bad} periods not)")


async def expect_error(dut, bus, plant, case, expected, periods, label=""):
    reached, locks = None, 0
    for _ in range(max(periods // 256, 1)):
        reached = await bus.state()
        locks += int(dut.lock.value)
        if reached == S_ERROR:
            break
        await Timer(256 * T_REF_PS, unit="ps")
    error = await bus.read(ERROR)
    status = await bus.read(STATUS)
    case.check(reached == S_ERROR, f"error state (state {reached})")
    case.check(error & 0xF == expected, f"error code {error & 0xF}, expected {expected}")
    case.check(not status & 0x10 and locks == 0, "lock never asserted")
    await held_open(dut, 64, case, "after the error")
    case.figure(f"{label}error_code {error & 0xF} status {status:#06x}")


@cocotb.test()
async def calibration_fails(dut):
    """An oscillator too slow for 6.0 GHz, and one that never toggles."""
    for name, slow, dead, expected in (("slow_oscillator", True, False, 1), ("dead_oscillator", False, True, 3)):
        case = Case(f"calibration_fails_{name}")
        bus, plant = await start(dut)

        # the slowed plant's fastest code reaches 0.9 of 6.0 GHz
        fastest = max(plant.dco.frequency(pv, 0, 0) for pv in range(plant_model.PV_SETTINGS))
        speed = 0.9 * 24 * plant_model.F_REF / fastest if slow else 1.0
        plant.dco.speed, plant.dco.dead = speed, dead
        if not dead:
            case.check(not plant.dco.reachable(24 * plant_model.F_REF), "the slowed plant cannot reach 6.0 GHz")
        word, _, _ = n_word(24.0)
        await bus.write(N_REG, word)
        await bus.write(CMD, C_CAL)
        await expect_error(dut, bus, plant, case, expected, 400000, label=f"speed {speed:.3f} ")
        case.close()
        await stop(plant)


@cocotb.test()
async def n_out_of_range(dut):
    """N beyond 16.0..24.0: error 5, no calibration, no lock, no clock."""
    for n in (25.0, 15.75):
        case = Case(f"n_out_of_range_{n:.2f}")
        bus, plant = await start(dut)
        word, _, _ = n_word(n)
        await bus.write(N_REG, word)
        await bus.write(CMD, C_CAL)
        released = 0
        for _ in range(64):
            await FallingEdge(dut.clk_ref)
            released += int(dut.div_rst_n.value)
        error = await bus.read(ERROR)
        status = await bus.read(STATUS)
        entry = await bus.entry(0)
        case.check(status & 0xF == S_ERROR and error & 0xF == 5, f"state {status & 0xF}, error {error & 0xF}")
        case.check(released == 0 and not plant.div_periods, "divider never released, no divider edge")
        case.check(not entry[0] & 0x8000, "entry left invalid")
        await held_open(dut, 64, case, "after the error")
        case.figure(f"error_code {error & 0xF} status {status:#06x}")
        case.close()
        await stop(plant)


@cocotb.test()
async def loss_and_recovery(dut):
    """A 4 % jump of the oscillator in lock at 5.0 GHz, then STOP and CAL."""
    case = Case("loss_of_lock_and_recovery")
    n = 20.0
    bus, plant = await start(dut)
    await calibrate_and_lock(bus, n, case)
    await settle_lock(bus, 128)
    case.check(int(dut.lock.value) == 1, "locked before the jump")
    plant.dco.speed = 1.04
    lost_after = None
    for period in range(LOSS_PERIODS):
        await FallingEdge(dut.clk_ref)
        if dut.lock.value == 0:
            lost_after = period
            break
    await Timer(8 * T_REF_PS, unit="ps")
    status = await bus.read(STATUS)
    cause = (status >> 6) & 3
    case.check(lost_after is not None, f"lock dropped within {LOSS_PERIODS} periods of the jump")
    case.check(bool(status & 0x20) and not status & 0x10, f"status lost set, lock clear ({status:#06x})")
    case.check(cause in (1, 2), f"cause {cause}: end codes or phase beyond the bound")
    await bus.write(CMD, C_STOP)
    state = await bus.wait_state(S_IDLE, 64, poll=4)
    status_idle = await bus.read(STATUS)
    case.check(state == S_IDLE and not status_idle & 0x30, f"STOP: idle, lost cleared ({status_idle:#06x})")
    await bus.write(CMD, C_CAL)
    reached = await wait_lock(bus, CAL_PERIODS)
    await settle_lock(bus)
    error = plant.error_ppm(n)
    case.check(reached == S_LOCK and int(dut.lock.value) == 1, "lock again after calibration")
    case.check(abs(error) < LOCK_LIMIT_PPM, f"frequency error after recovery {error:.1f} ppm")
    case.figure(f"lost_after_periods {lost_after} cause {cause} error_after_recovery_ppm {error:.1f}")
    case.close()
    await stop(plant)


def check_drift_term(case, drift_ppm, total, last_step, periods):
    """DRIFT against the slow-down at the last band step, which the drift term counts up to."""
    case.check(last_step is not None, "the drift stepped the band")
    if last_step is not None:
        slowed = abs(total) * min(last_step, periods) / periods * 1e6
        case.check(abs(drift_ppm + slowed) < 0.25 * slowed + 1000, f"DRIFT {drift_ppm} ppm against {-slowed:.0f}")


def ramp(start_period, periods, total):
    def disturb(plant):
        done = min(max(plant.period - start_period, 0), periods) / periods
        plant.dco.speed = 1.0 + total * done
    return disturb


def heating(plant):
    """Speed of a fixed code at 125 C against -40 C, less one: the corner's measured drift."""
    return -plant.dco.drift / (1 + plant.dco.drift)


@cocotb.test()
async def drift_in_lock(dut):
    """Calibrated cold at 5.0 GHz, the oscillator heats to 125 C in lock over DRIFT_PERIODS."""
    case = Case("drift_recentring")
    n = 20.0
    bus, plant = await start(dut)
    hot = heating(plant)

    # the twin's log starts with the loop open, where the filter is cleared
    plant.twin_log = []
    await calibrate_and_lock(bus, n, case)
    await settle_lock(bus, 128)
    band_before = int(dut.cb.value)
    first = len(plant.ref_lock)
    plant.disturbance = ramp(plant.period + 1, DRIFT_PERIODS, hot)
    await Timer((DRIFT_PERIODS + 500) * T_REF_PS, unit="ps")
    codes_differ, gates_differ = twin_replay(plant.twin_log)
    case.check(codes_differ == 0, f"model twin: code or band differs in {codes_differ} periods")
    case.check(gates_differ == 0, f"model twin: re-centring gate differs in {gates_differ} periods")
    locks = plant.ref_lock[first:]
    bands = plant.ref_band[first:]
    steps = sum(1 for a, b in zip(bands, bands[1:]) if a != b)
    last_step = max((i for i in range(1, len(bands)) if bands[i] != bands[i - 1]), default=None)
    drift_ppm = await bus.drift()
    error = plant.error_ppm(n)
    case.check(all(locks), f"lock held through the drift ({len(locks) - sum(locks)} periods without)")
    # re-centring steps while the settled fine code would sit within RAIL_MARGIN of code 0
    pv = int(dut.pv.value)
    expected = next(band_before - j for j in range(band_before + 1)
                    if plant.dco.fine_for(pv, band_before - j, n * plant_model.F_REF) >= logic.RAIL_MARGIN)
    case.check(expected < band_before, f"the drift needs a band step (band {band_before} to {expected})")
    case.check(bands[-1] == expected, f"band {bands[-1]} after the drift, oscillator needs {expected}")
    case.check(all(b - a == -1 for a, b in zip(bands, bands[1:]) if a != b), "every band step is one band, faster")
    case.check(abs(error) < LOCK_LIMIT_PPM, f"frequency error {error:.1f} ppm")
    check_drift_term(case, drift_ppm, hot, last_step, DRIFT_PERIODS)
    case.figure(f"heated {hot * 100:.1f} % band {band_before} to {bands[-1]} (oscillator {expected}) steps {steps} "
                f"drift_ppm {drift_ppm} error_ppm {error:.1f} twin_code_differs {codes_differ} "
                f"twin_gate_differs {gates_differ}")
    case.close()
    await stop(plant)


async def hop(bus, plant, entry, n_to, case, nint_from, alpha_from, label):
    """One hop: settling (s, None if never), preset error (Hz), lock again, Nint timing, bases."""
    _, nint_to, alpha_to = n_word(n_to)
    marks = len(plant.loads)
    plant.command_pending = True
    await bus.write(CMD, C_HOP | entry << 4)
    for _ in range(HOP_WAIT):
        await Timer(T_REF_PS, unit="ps")
        if len(plant.loads) > marks:
            break
    case.check(len(plant.loads) > marks, f"{label}: filter took the presets")
    if len(plant.loads) == marks:
        return None, None, False, False, (None, None)
    t_load = plant.loads[-1]
    f_preset = plant.presets[-1][1]
    await Timer(400 * T_REF_PS, unit="ps")
    phases = plant.phases_since(t_load)
    settle = plant_model.settle_time(phases, n_to)
    reached = await bus.wait_state(S_LOCK, 512)
    status = await bus.read(STATUS)

    # the new Nint at the first divider edge after the codes change
    before = [p for p in plant.div_periods if p[0] < t_load]
    after = [p for p in plant.div_periods if p[0] > t_load]
    timing = (before and after and before[-1][1] == nint_from - 9 and after[0][1] == nint_to - 9
              and len(after) > 1 and after[0][3] == alpha_from and after[1][3] == alpha_to)
    case.check(reached == S_LOCK, f"{label}: lock again (status {status:#06x})")
    return settle, plant_model.preset_error_hz(f_preset, n_to), reached == S_LOCK, bool(timing), \
        (before[-1][1] if before else None, after[0][1] if after else None)


async def write_hop_table(bus, points):
    """One table entry for each N, all in the calibration mask, hop mode on."""
    for index, n in enumerate(points):
        word, _, _ = n_word(n)
        await bus.write(TABLE + 8 * index, word)
    await bus.write(CALMASK, (1 << len(points)) - 1)
    await bus.write(MODE, 0x3)


async def calibrate_table(bus, points, periods):
    """Write one table entry for each N, calibrate them all in hop mode and wait for lock."""
    await write_hop_table(bus, points)
    await bus.write(CMD, C_CAL)
    return await wait_lock(bus, periods)

@cocotb.test()
async def hops_across_bands(dut):
    """Two 10 % hops up and two down, and the Nint timing of each."""
    case = Case("two_hops_each_way")
    timing_case = Case("hop_nint_timing")
    # fractions within 0.22 of an integer, so that lock is declared at each point (see alpha cases)
    points = (18.0, 18.0 * 1.1, 18.0 * 1.21)
    bus, plant = await start(dut)
    plant.twin_log = []
    reached = await calibrate_table(bus, points, 3 * CAL_PERIODS)
    case.check(reached == S_LOCK, f"lock at entry 0 after calibration (state {reached})")
    entries = [await bus.entry(index) for index in range(3)]
    for index, words in enumerate(entries):
        kp, ki = logic.normalised_gains(words[2])
        case.check(words[3] == (kp << 8 | ki), f"entry {index}: gains {words[3]:#06x} against the twin {kp}, {ki}")
    await settle_lock(bus, 128)
    path = (0, 1, 2, 1, 0)
    rows = []
    for source, destination in zip(path, path[1:]):
        _, nint_from, alpha_from = n_word(points[source])
        band_from = int(dut.cb.value)
        settle, preset, locked, timing, bases = await hop(bus, plant, destination, points[destination], case,
                                                          nint_from, alpha_from, f"hop {source}->{destination}")
        band_to = int(dut.cb.value)
        label = f"{points[source] * 0.25:.3f}->{points[destination] * 0.25:.3f}GHz"
        case.check(settle is not None and settle <= HOP_SETTLE_S, f"{label}: settles within 1 us ({settle})")
        case.check(band_to != band_from, f"{label}: across bands ({band_from} to {band_to})")
        timing_case.check(timing, f"{label}: new Nint {bases} and alpha at the first divider edge after the codes")
        rows.append(f"{label} settle_us {'never' if settle is None else f'{settle * 1e6:.3f}'} "
                    f"bands {band_from}->{band_to} preset_mhz {preset / 1e6:+.1f}")
        timing_case.figure(f"{label} base before/after {bases}")
    codes_differ, gates_differ = twin_replay(plant.twin_log)
    case.check(codes_differ == 0, f"model twin: code or band differs in {codes_differ} periods")
    case.check(gates_differ == 0, f"model twin: re-centring gate differs in {gates_differ} periods")
    for row in rows:
        case.figure(row)
    case.figure(f"twin_code_differs {codes_differ} twin_gate_differs {gates_differ} over {len(plant.twin_log)} periods")
    case.close()
    timing_case.close()
    await stop(plant)


@cocotb.test()
async def hop_after_drift(dut):
    """Table calibrated cold, drift to hot at 6.0 GHz in lock, then 6-4-6 and 6-4-5 GHz."""
    case = Case("hop_after_drift")
    points = (24.0, 16.0, 20.0)
    bus, plant = await start(dut)
    hot = heating(plant)
    reached = await calibrate_table(bus, points, 3 * CAL_PERIODS)
    case.check(reached == S_LOCK, f"lock at 6.0 GHz after the cold calibration (state {reached})")
    await settle_lock(bus, 128)
    plant.disturbance = ramp(plant.period + 1, DRIFT_PERIODS, hot)
    first = len(plant.ref_lock)
    await Timer((DRIFT_PERIODS + 300) * T_REF_PS, unit="ps")
    locks = plant.ref_lock[first:]
    bands = plant.ref_band[first:]
    case.check(all(locks), f"lock held while heating ({len(locks) - sum(locks)} periods without)")
    drift_ppm = await bus.drift()
    last_step = max((i for i in range(1, len(bands)) if bands[i] != bands[i - 1]), default=None)
    check_drift_term(case, drift_ppm, hot, last_step, DRIFT_PERIODS)
    case.figure(f"heated {hot * 100:.1f} % drift_ppm {drift_ppm} bands {bands[0]}->{bands[-1]}")
    worst = []
    for source, destination in ((0, 1), (1, 0), (0, 1), (1, 2)):
        _, nint_from, alpha_from = n_word(points[source])
        settle, preset, locked, _, _ = await hop(bus, plant, destination, points[destination], case, nint_from,
                                                 alpha_from, f"hop {source}->{destination}")
        label = f"{points[source] * 0.25:.1f}->{points[destination] * 0.25:.1f}GHz"
        if preset is None:
            continue
        worst.append(preset)
        case.check(abs(preset) <= PRESET_ALLOWANCE_HZ, f"{label}: preset error {preset / 1e6:+.1f} MHz")
        case.check(settle is not None and settle <= HOP_SETTLE_S, f"{label}: settles within 1 us ({settle})")
        case.figure(f"{label} preset_mhz {preset / 1e6:+.1f} (allowance 62) "
                    f"settle_us {'never' if settle is None else f'{settle * 1e6:.3f}'}")
    if worst:
        case.figure(f"worst_preset_mhz {plant_model.worst_by_magnitude(worst) / 1e6:+.1f}")
    case.close()
    await stop(plant)


@cocotb.test()
async def hop_preset_allowance(dut):
    """Hops 4.4 -> 4.0 GHz whose preset lands 62 MHz off, both signs, as the model's hop row assumes."""
    case = Case("hop_preset_allowance")
    points = (17.6, 16.0)
    bus, plant = await start(dut)
    plant.twin_log = []
    reached = await calibrate_table(bus, points, 2 * CAL_PERIODS)
    case.check(reached == S_LOCK, f"lock at 4.4 GHz after calibration (state {reached})")
    await settle_lock(bus, 128)
    _, nint_from, alpha_from = n_word(points[0])

    # a first hop there and back writes settled codes into both entries
    for entry, n in ((1, points[1]), (0, points[0])):
        plant.command_pending = True
        await bus.write(CMD, C_HOP | entry << 4)
        reached = await wait_lock(bus, 2048)
        case.check(reached == S_LOCK, f"settling hop to {n * 0.25:.1f} GHz locks (state {reached})")
        await settle_lock(bus, 128)

    for error in (PRESET_ALLOWANCE_HZ, -PRESET_ALLOWANCE_HZ):
        # the oscillator moves with the preset codes, so the preset lands the allowance off
        def shift(plant, scale=1 + error / (points[1] * plant_model.F_REF)):
            plant.dco.speed *= scale
        plant.on_load = shift
        label = f"4.4->4.0GHz {error / 1e6:+.0f} MHz"
        settle, preset, locked, _, _ = await hop(bus, plant, 1, points[1], case, nint_from, alpha_from, label)
        plant.on_load = None
        case.check(preset is not None and abs(preset - error) < 5e6, f"{label}: preset error {preset}")
        case.check(settle is not None and settle <= HOP_SETTLE_S, f"{label}: settles within 1 us ({settle})")
        codes = plant.ref_code[-64:]
        case.figure(f"{error / 1e6:+.0f}MHz preset_mhz {preset / 1e6 if preset is not None else float('nan'):+.1f} "
                    f"settle_us {'never' if settle is None else f'{settle * 1e6:.3f}'} locked {int(locked)} "
                    f"fine {min(codes)}..{max(codes)} band {plant.ref_band[-1]}")

        # back to 4.4 GHz from its own entry
        plant.dco.speed = 1.0
        plant.command_pending = True
        await bus.write(CMD, C_STOP)
        await bus.wait_state(S_IDLE, 256)
        await bus.write(CMD, C_RUN)
        reached = await wait_lock(bus, 4096)
        case.check(reached == S_LOCK, f"back at 4.4 GHz (state {reached})")
        await settle_lock(bus, 128)
    codes_differ, gates_differ = twin_replay(plant.twin_log)
    case.check(codes_differ == 0 and gates_differ == 0,
               f"model twin: code or band differs in {codes_differ} periods, gate in {gates_differ}")
    case.figure(f"twin_code_differs {codes_differ} twin_gate_differs {gates_differ} over {len(plant.twin_log)} periods")
    case.close()
    await stop(plant)


# REFERENCE LOSS, A STOPPED OSCILLATOR, THE RESTART WINDOW, TIME TO LOCK AND EVERY ERROR CODE

ACQUIRE_CYCLES = 2048      # rtl/atc_seq.sv: no lock this long is error code 10, loop left closed
RELOCK_PERIODS = 256       # reference's return to lock again; the model's worst is 82 (bench/model.py)
LOCK_PERIODS_LIMIT = 512   # FDC-on to lock after calibration; the model's slowest cold start is 130
LOSS_DIV_EDGES = 7         # divider edges from the last reference edge to LOCK low: 4 and the synchroniser
LOSS_REF_EDGES = 8         # reference edges from a stopped oscillator to LOCK low: 4, synchroniser, report
GAPS = (12, 40, 400)       # reference periods missing
RETURNS = 4                # return phases a gap; the 12 spread over a reference period
THERM_Y0 = (1 << 10) - 1   # ten comparators above their taps: y = 0, e_hat = 0
S_RERUN = 14


def status_fields(status):
    """(state, lock, lost, cause) from STATUS; cause's third bit is bit 9, the state's fifth bit 10."""
    return status & 0xF | (status >> 10 & 1) << 4, (status >> 4) & 1, (status >> 5) & 1, ((status >> 6) & 3) | ((status >> 9) & 1) << 2


def periods_to_lock(plant, t_from):
    """Reference periods from t_from to the first period with LOCK high, None if none."""
    for index, (when, locked) in enumerate((w, l) for w, l in zip(plant.ref_t, plant.ref_lock) if w >= t_from):
        if locked:
            return index
    return None


async def stop_reference(dut, plant, gap, fraction):
    """The reference stops after a falling edge for `gap` periods and returns `fraction` of a
    period late. Returns (first missing edge, first edge back, divider edges from the first
    missing edge to LOCK low, or None if LOCK stayed high until the return)."""
    await FallingEdge(dut.clk_ref)
    t_missing = plant.now() + plant_model.T_REF / 2
    t_back = t_missing + (gap + fraction) * plant_model.T_REF
    plant.reference_gap = (t_missing, t_back)
    dut.ref_on.value = 0
    t_low = None
    while plant.now() < t_back - plant_model.T_REF:
        await Timer(250, unit="ps")
        if t_low is None and int(dut.lock.value) == 0:
            t_low = plant.now()
    await plant.until(t_back - plant_model.T_REF / 2)
    dut.ref_on.value = 1
    edges = None if t_low is None else sum(1 for p in plant.div_periods if t_missing < p[0] <= t_low)
    return t_missing, t_back, edges


async def write_entry(bus, plant, index, n, fine=None, gains=None, valid=True):
    """A table entry as calibration would leave it, from the plant's own oscillator at the PV in use."""
    word, _, _ = n_word(n)
    pv = int(bus.dut.pv.value)   # PV as reset or calibration left it
    band = plant.dco.expected_band(pv, n * plant_model.F_REF)
    fine = int(round(plant.dco.fine_for(pv, band, n * plant_model.F_REF))) if fine is None else fine
    kdco_khz = int(round(plant.dco.kdco(pv, band) / 1e3))
    kp, ki = logic.normalised_gains(kdco_khz) if gains is None else gains
    await bus.write(TABLE + 8 * index, (0xC000 if valid else 0) | word)
    await bus.write(TABLE + 8 * index + 1, (band << 8) | fine)
    await bus.write(TABLE + 8 * index + 2, kdco_khz)
    await bus.write(TABLE + 8 * index + 3, (kp << 8) | ki)
    await bus.write(MODE, 0x2 | index << 4)
    return band, fine


async def start_hop_points(dut, points):
    """Start, with the points written to the first entries and calibrated in hop mode."""
    bus, plant = await start(dut)
    await write_hop_table(bus, points)
    return bus, plant


async def reach_point(bus, plant, index):
    """CAL for the first entry, a hop for the others: the state reached and the time the loop closed."""
    if index == 0:
        await bus.write(CMD, C_CAL)
    else:
        await bus.write(CMD, C_HOP | index << 4)
    reached = await bus.wait_state((S_RUN, S_ERROR), 3 * CAL_PERIODS, poll=1 if index else 64)
    t_run = plant.ref_t[-1]
    if reached == S_RUN:
        reached = await bus.wait_state((S_LOCK, S_ERROR), LOCK_PERIODS)
    return reached, t_run


@cocotb.test()
async def reference_lost_in_lock(dut):
    """The reference stops in lock at 4.0 and 6.0 GHz for 12, 40 and 400 periods and returns at
    twelve phases: loss with its own cause, no rail, no band step, lock again from the kept codes.
    Both points are calibrated in hop mode and 6.0 GHz is reached by a hop. At 6.0 GHz (integer N)
    the oscillator then stops with the ADC latched at y = 0."""
    points = (16.0, 24.0)
    bus, plant = await start_hop_points(dut, points)
    for index, n in enumerate(points):
        case = Case(f"reference_lost_{n * 0.25:.1f}ghz")
        timing = Case(f"time_to_lock_{n * 0.25:.1f}ghz")
        label = "hop from 4.0 GHz" if index else "FDC on after calibration"
        reached, t_run = await reach_point(bus, plant, index)
        case.check(reached == S_LOCK, f"lock at {n * 0.25:.1f} GHz (state {reached})")
        to_lock = periods_to_lock(plant, t_run)
        timing.check(to_lock is not None and to_lock < LOCK_PERIODS_LIMIT < ACQUIRE_CYCLES,
                     f"{label}: lock after {to_lock} periods, limit {LOCK_PERIODS_LIMIT}, time-out {ACQUIRE_CYCLES}")
        timing.figure(f"{label}: lock_periods {to_lock} (limit {LOCK_PERIODS_LIMIT}, time-out {ACQUIRE_CYCLES})")
        timing.close()
        await settle_lock(bus, 128)
        entry = await bus.entry(index)
        worst_relock, worst_edges, rails, steps, causes = 0, 0, 0, 0, set()
        for gap_index, gap in enumerate(GAPS):
            for turn in range(RETURNS):
                band_before = int(dut.cb.value)
                first = len(plant.ref_t)
                phase = (gap_index * RETURNS + turn + 0.37) / (len(GAPS) * RETURNS)
                t_missing, t_back, edges = await stop_reference(dut, plant, gap, phase)
                label = f"gap {gap} return at {phase:.3f} of a period"
                case.check(edges is not None and edges <= LOSS_DIV_EDGES,
                           f"{label}: LOCK low {edges} divider edges after the reference stopped (limit {LOSS_DIV_EDGES})")
                # the sequencer sees the report on the second reference edge back
                restarted = await bus.wait_state(S_RERUN, 16, poll=1)
                case.check(restarted == S_RERUN, f"{label}: the FDC restarts (state {restarted})")
                reached = await bus.wait_state(S_LOCK, 2 * RELOCK_PERIODS)
                status = await bus.read(STATUS)
                state, _, lost, cause = status_fields(status)
                relock = periods_to_lock(plant, t_back)
                codes, bands = plant.ref_code[first:], plant.ref_band[first:]
                rails += sum(1 for code in codes if code in (0, plant_model.FINE_UNITS))
                steps += sum(1 for a, b in zip(bands, bands[1:]) if a != b) + (bands[0] != band_before)
                causes.add(cause)
                case.check(reached == S_LOCK and relock is not None and relock <= RELOCK_PERIODS,
                           f"{label}: lock again {relock} periods after the return (limit {RELOCK_PERIODS})")
                case.check(lost and cause == 4, f"{label}: lost with cause 4 ({status:#06x})")
                await bus.write(STATUS, 0x20)
                case.check(not status_fields(await bus.read(STATUS))[2], f"{label}: writing STATUS bit 5 clears lost")
                worst_relock = max(worst_relock, relock or RELOCK_PERIODS + 1)
                worst_edges = max(worst_edges, edges if edges is not None else LOSS_DIV_EDGES + 1)
                await settle_lock(bus, 32)
        plant.reference_gap = None
        await settle_lock(bus, 128)
        error = plant.error_ppm(n)
        case.check(rails == 0, f"fine code at a rail in {rails} periods")
        case.check(steps == 0, f"{steps} band steps")
        case.check(await bus.entry(index) == entry, "table entry unchanged: no calibration, no write-back of other codes")
        case.check(abs(error) < LOCK_LIMIT_PPM, f"frequency error {error:.1f} ppm after the last return")
        case.figure(f"returns {len(GAPS) * RETURNS} worst_lock_low_div_edges {worst_edges} (limit {LOSS_DIV_EDGES}) "
                    f"worst_relock_periods {worst_relock} (limit {RELOCK_PERIODS}) causes {sorted(causes)} "
                    f"rail_periods {rails} band_steps {steps} error_ppm {error:.1f}")
        case.close()
    await stop_oscillator(dut, bus, plant, points[1])
    await stop(plant)


async def stop_oscillator(dut, bus, plant, n):
    """The oscillator stops in lock at integer N with the ADC latched at y = 0, then runs again."""
    case = Case("oscillator_stopped")
    await bus.write(STATUS, 0x20)
    band_before = int(dut.cb.value)
    plant.dco.dead = True
    await FallingEdge(dut.clk_ref)
    dut.therm.value = THERM_Y0
    low_after = None
    for period in range(64):
        await FallingEdge(dut.clk_ref)
        if low_after is None and int(dut.lock.value) == 0:
            low_after = period + 1
    status = await bus.read(STATUS)
    _, _, lost, cause = status_fields(status)
    states = set()
    bands = set()
    for _ in range(200):
        await FallingEdge(dut.clk_ref)
        states.add(int(dut.ctrl.state.value))
        bands.add(int(dut.cb.value))
    case.check(low_after is not None and low_after <= LOSS_REF_EDGES,
               f"LOCK low {low_after} reference edges after the oscillator stopped (limit {LOSS_REF_EDGES})")
    case.check(lost and cause == 5, f"lost with cause 5 ({status:#06x})")
    case.check(bands == {band_before}, f"no band walk while stopped (bands {sorted(bands)})")
    case.check(S_RERUN in states and S_LOCK not in states, f"the FDC restarts and no lock while stopped (states {sorted(states)})")
    t_alive = plant.now()
    plant.dco.dead = False
    reached = await bus.wait_state(S_LOCK, 4 * RELOCK_PERIODS)
    relock = periods_to_lock(plant, t_alive)
    case.check(reached == S_LOCK and relock is not None and relock <= 2 * RELOCK_PERIODS,
               f"lock again {relock} periods after the oscillator runs again (limit {2 * RELOCK_PERIODS})")
    await settle_lock(bus, 128)
    error = plant.error_ppm(n)
    case.check(abs(error) < LOCK_LIMIT_PPM, f"frequency error {error:.1f} ppm")
    case.figure(f"lock_low_ref_edges {low_after} (limit {LOSS_REF_EDGES}) cause {cause} bands {sorted(bands)} "
                f"relock_periods {relock} (limit {2 * RELOCK_PERIODS}) error_ppm {error:.1f}")
    case.close()


@cocotb.test()
async def hop_beyond_the_rail(dut):
    """Hops 4.4 -> 4.0 GHz whose room to the rail is 0.9 of the preset error, either side:
    the restart one band over counts only periods inside the ADC's window."""
    case = Case("hop_room_0.9_of_error")
    points = (17.6, 16.0)
    bus, plant = await start(dut)
    reached = await calibrate_table(bus, points, 2 * CAL_PERIODS)
    case.check(reached == S_LOCK, f"lock at 4.4 GHz after calibration (state {reached})")
    await settle_lock(bus, 128)
    _, nint_from, alpha_from = n_word(points[0])
    for entry, n in ((1, points[1]), (0, points[0])):
        plant.command_pending = True
        await bus.write(CMD, C_HOP | entry << 4)
        reached = await wait_lock(bus, 2048)
        case.check(reached == S_LOCK, f"settling hop to {n * 0.25:.1f} GHz locks (state {reached})")
        await settle_lock(bus, 128)
    words = await bus.entry(1)
    fine, band_entry, kdco_hz = words[1] & 0x7F, (words[1] >> 8) & 0x3F, words[2] * 1e3
    for side in (1, -1):
        # a faster oscillator needs a higher code, so its room is to code 64
        room = plant_model.FINE_UNITS - fine if side > 0 else fine
        error = side * room / 0.9 * kdco_hz

        def shift(plant, scale=1 + error / (points[1] * plant_model.F_REF)):
            plant.dco.speed *= scale
        plant.on_load = shift
        label = f"room {room} codes, preset {error / 1e6:+.1f} MHz"
        band_from = int(dut.cb.value)
        settle, preset, locked, _, _ = await hop(bus, plant, 1, points[1], case, nint_from, alpha_from, label)
        plant.on_load = None
        band_to = int(dut.cb.value)
        case.check(preset is not None and abs(preset - error) < 5e6, f"{label}: preset error {preset}")
        case.check(settle is not None and settle <= HOP_SETTLE_S, f"{label}: settles within 1 us ({settle})")
        case.figure(f"{label} settle_us {'never' if settle is None else f'{settle * 1e6:.3f}'} (limit 1) "
                    f"locked {int(locked)} band {band_from}, entry {band_entry}, after {band_to}")
        plant.dco.speed = 1.0
        if side < 0:
            break
        plant.command_pending = True
        await bus.write(CMD, C_STOP)
        await bus.wait_state(S_IDLE, 256)
        await bus.write(CMD, C_RUN)
        reached = await wait_lock(bus, 4096)
        case.check(reached == S_LOCK, f"back at 4.4 GHz (state {reached})")
        await settle_lock(bus, 128)
    case.close()
    await stop(plant)


@cocotb.test()
async def acquisition_time_out(dut):
    """An oscillator 16 codes faster than the fine bank can follow, with re-centring off, never
    locks: code 10, the loop stays closed."""
    case = Case("acquisition_never_settles")
    n = 20.0
    bus, plant = await start(dut)

    # calibration first, since PV is read-only and the ss plant reaches 5.0 GHz at PV 3 only
    await calibrate_and_lock(bus, n, case)
    plant.command_pending = True
    await bus.write(CMD, C_STOP)
    await bus.wait_state(S_IDLE, 256)
    await bus.write(BANDSTEP, 0)
    band, fine = await write_entry(bus, plant, 0, n)
    preset = plant.dco.frequency(int(dut.pv.value), band, fine) / (n * plant_model.F_REF) - 1
    case.check(abs(preset) < 0.002 and 0 < fine < plant_model.FINE_UNITS,
               f"entry within 0.2 % before the oscillator moves ({preset * 100:+.3f} %, fine {fine})")
    pv = int(dut.pv.value)
    beyond = (plant_model.FINE_UNITS - fine + 16) * plant.dco.kdco(pv, band) / (n * plant_model.F_REF)
    plant.dco.speed = 1 + beyond
    await bus.write(CMD, C_RUN)
    reached = await bus.wait_state(S_RUN, 64, poll=4)
    t_run = plant.now()
    error = 0
    closed = True
    for _ in range((ACQUIRE_CYCLES + 256) // 64):
        await Timer(64 * T_REF_PS, unit="ps")
        error = (await bus.read(ERROR)) & 0xF
        closed &= int(dut.div_rst_n.value) == 1 and int(dut.fdc_on.value) == 1 and int(dut.pre.value) == 0
        if error:
            break
    waited = (plant.now() - t_run) / plant_model.T_REF
    status = await bus.read(STATUS)
    state, locked, _, _ = status_fields(status)
    case.check(reached == S_RUN, f"loop closed (state {reached})")
    case.check(error == 10, f"error code {error}, expected 10")
    case.check(ACQUIRE_CYCLES <= waited <= ACQUIRE_CYCLES + 96,
               f"time-out after {waited:.0f} periods, expected {ACQUIRE_CYCLES} (+96 for the polling)")
    case.check(closed and state == S_RUN and not locked, f"loop left closed, no lock ({status:#06x})")
    case.figure(f"preset {preset * 100:+.3f} % then {beyond * 100:.2f} % fast, error_code {error} after {waited:.0f} periods "
                f"(time-out {ACQUIRE_CYCLES}) status {status:#06x}")
    case.close()
    await stop(plant)


@cocotb.test()
async def error_codes(dut):
    """Codes 4, 6, 7, 8 and 9: a reversed fine bank, a fine bank too wide for the gains, an entry
    never calibrated, a preset beyond band 63 and a zero gain word."""
    def reversed_bank(dco):
        dco.period_fast, dco.period_slow = dco.period_slow.copy(), dco.period_fast.copy()

    def wide_bank(dco, factor=40.0):
        middle = (dco.period_fast + dco.period_slow) / 2
        dco.period_fast, dco.period_slow = middle - factor * (middle - dco.period_fast), \
            middle + factor * (dco.period_slow - middle)

    for name, expected, plant_change in (("reversed_fine_bank", 4, reversed_bank), ("fine_bank_40x", 6, wide_bank)):
        case = Case(f"error_{expected}_{name}")
        bus, plant = await start(dut)
        plant_change(plant.dco)
        word, _, _ = n_word(20.0)
        await bus.write(N_REG, word)
        await bus.write(CMD, C_CAL)
        await expect_error(dut, bus, plant, case, expected, CAL_PERIODS)
        case.close()
        await stop(plant)

    for name, expected in (("entry_not_calibrated", 7), ("preset_beyond_band_63", 8), ("zero_gain_word", 9)):
        case = Case(f"error_{expected}_{name}")
        bus, plant = await start(dut)
        if expected == 7:
            await write_entry(bus, plant, 3, 20.0, valid=False)
        elif expected == 8:
            await write_entry(bus, plant, 0, 20.0)
            await bus.write(TABLE + 1, (63 << 8) | 62)
        else:
            await write_entry(bus, plant, 0, 20.0, gains=(0, 0))
        await bus.write(CMD, C_RUN)
        await expect_error(dut, bus, plant, case, expected, 512)
        case.close()
        await stop(plant)


# WRITES AND ERROR CODES

REFUSED = 1 << 8       # STATUS: command or write refused
PENDING = 1 << 15      # STATUS: command pending
E_ACQUIRE, E_WRITE = 10, 15


async def write_in_lock(bus, plant, case, n, written):
    """N written in lock: refused with code 15 on entry 0, N reading the running point and
    the loop running on at it for 128 periods."""
    running, _, _ = n_word(n)
    word, _, _ = n_word(written)
    first = len(plant.ref_t)
    await bus.write(N_REG, word)
    read_back = await bus.read(N_REG)
    status = await bus.read(STATUS)
    error = await bus.read(ERROR)
    await settle_lock(bus, 128)
    state, locked, _, _ = status_fields(status)
    held = all(plant.ref_lock[first:])
    error_ppm = plant.error_ppm(n)
    case.check(read_back == running, f"N reads {read_back:#06x}, the running point {running:#06x}")
    case.check(status & REFUSED and state == S_LOCK and locked, f"refused bit set, still in lock ({status:#06x})")
    case.check(error == E_WRITE, f"ERROR {error:#06x}, expected code 15 on entry 0")
    case.check(held and abs(error_ppm) < LOCK_LIMIT_PPM,
               f"lock held ({int(held)}), error {error_ppm:.1f} ppm against N = {n} (limit {LOCK_LIMIT_PPM:.0f})")
    case.figure(f"wrote {word:#06x}: N_read {read_back:#06x} status {status:#06x} error {error:#06x} "
                f"lock_held {int(held)} error_ppm {error_ppm:.1f} against {n}")


async def never_settles(dut, bus, plant, case, n, label):
    """After the band search of a CAL the band step is written 0 and the oscillator made so
    fast that the searched band meets the target 16 codes beyond the fine bank, so the loop
    never locks: code 10 is raised ACQUIRE_CYCLES after FDC-on and the loop stays closed.
    Returns the oscillator's speed at the search and the band step it measured."""
    # BANDSTEP takes the measured step at the edge after band_step_we, so the 0 follows it
    await First(RisingEdge(dut.ctrl.band_step_we), Timer(CAL_PERIODS * T_REF_PS, unit="ps"))
    if int(dut.ctrl.band_step_we.value) != 1:
        case.check(False, f"{label}: band search ended within {CAL_PERIODS} periods")
        return plant.dco.speed, plant.band_step
    await FallingEdge(dut.ctrl.band_step_we)
    measured = await bus.read(BANDSTEP)
    await bus.write(BANDSTEP, 0)
    speed = plant.dco.speed
    pv, band = int(dut.pv.value), int(dut.ctrl.seq.cal_band.value)
    fine = plant.dco.fine_for(pv, band, n * plant_model.F_REF)
    beyond = (plant_model.FINE_UNITS + 16 - fine) * plant.dco.kdco(pv, band) / (n * plant_model.F_REF)
    plant.dco.speed *= 1 + beyond
    reached = await bus.wait_state((S_RUN, S_ERROR), 512, poll=1)
    t_run = plant.now()
    await First(ValueChange(dut.ctrl.error_code), Timer((ACQUIRE_CYCLES + 64) * T_REF_PS, unit="ps"))
    waited = (plant.now() - t_run) / plant_model.T_REF
    closed = int(dut.div_rst_n.value) == 1 and int(dut.fdc_on.value) == 1 and int(dut.pre.value) == 0
    error = await bus.read(ERROR)
    status = await bus.read(STATUS)
    state, locked, _, _ = status_fields(status)
    case.check(reached == S_RUN, f"{label}: loop closed after calibration (state {reached})")
    case.check(error == E_ACQUIRE, f"{label}: ERROR {error:#06x}, expected code 10 on entry 0")
    case.check(ACQUIRE_CYCLES <= waited <= ACQUIRE_CYCLES + 4,
               f"{label}: time-out {waited:.0f} periods after FDC-on (expected {ACQUIRE_CYCLES} + 4)")
    case.check(closed and state == S_RUN and not locked, f"{label}: loop left closed, no lock ({status:#06x})")
    case.figure(f"{label}: target at fine {fine:.1f} of band {band}, then {beyond * 100:.2f} % fast, error {error:#06x} after {waited:.0f} periods status {status:#06x}")
    return speed, measured


async def command_clears(bus, case, command, label):
    """A command taken: ERROR reads 0 and the refused bit is clear once it is no longer pending."""
    await bus.write(CMD, command)
    for _ in range(4):
        status = await bus.read(STATUS)
        if not status & PENDING:
            break
    error = await bus.read(ERROR)
    case.check(not status & PENDING and not status & REFUSED and error == 0,
               f"{label}: taken, ERROR {error:#06x} and refused bit clear ({status:#06x})")


async def run_to_lock(bus, case, label):
    await bus.write(CMD, C_RUN)
    reached = await wait_lock(bus, 4096)
    case.check(reached == S_LOCK, f"{label}: lock after RUN (state {reached})")
    await settle_lock(bus, 128)
    return reached == S_LOCK


@cocotb.test()
async def writes_and_error_codes(dut):
    """At 5.0 GHz an acquisition times out after a CAL, a second CAL clears code 10 and it is
    raised again, and STOP clears it from RUN. From the entry that calibration made, N and
    then alpha written in lock are refused with code 15 and the loop runs on at the point it
    had; STOP and CAL clear the code from lock."""
    n = 20.0
    began = time.process_time()
    bus, plant = await start(dut)

    timed_out = Case("time_out_cal_time_out")
    stopped = Case("stop_clears_error")
    refused_n = Case("n_written_in_lock")
    refused_alpha = Case("alpha_written_in_lock")
    word, _, _ = n_word(n)
    await bus.write(N_REG, word)
    await bus.write(CMD, C_CAL)
    await never_settles(dut, bus, plant, timed_out, n, "first")
    await command_clears(bus, timed_out, C_CAL, "CAL from RUN with code 10")
    speed, band_step = await never_settles(dut, bus, plant, timed_out, n, "second")
    timed_out.figure(f"cpu_s {time.process_time() - began:.1f}")

    mark = time.process_time()
    await command_clears(bus, stopped, C_STOP, "STOP from RUN with code 10")
    state = await bus.wait_state(S_IDLE, 256, poll=4)
    await settle_lock(bus, 64)
    error = await bus.read(ERROR)
    stopped.check(state == S_IDLE and error == 0, f"STOP from RUN: idle (state {state}), ERROR {error:#06x} 64 periods on")

    # the oscillator back at the speed of the last search, and its band step
    plant.dco.speed = speed
    await bus.write(BANDSTEP, band_step)
    if await run_to_lock(bus, refused_n, "entry of the second CAL"):
        await write_in_lock(bus, plant, refused_n, n, n + 1.0)
    refused_n.figure(f"cpu_s {time.process_time() - mark:.1f}")
    refused_n.close()

    mark = time.process_time()
    await command_clears(bus, stopped, C_STOP, "STOP from lock with code 15")
    state = await bus.wait_state(S_IDLE, 256, poll=4)
    stopped.check(state == S_IDLE, f"STOP from lock: idle (state {state})")
    if await run_to_lock(bus, refused_alpha, "after STOP"):
        await write_in_lock(bus, plant, refused_alpha, n, n + 0.25)
    refused_alpha.figure(f"cpu_s {time.process_time() - mark:.1f}")
    refused_alpha.close()

    # CAL from lock is checked as it is taken, without the calibration that follows
    await command_clears(bus, timed_out, C_CAL, "CAL from lock with code 15")
    timed_out.close()
    stopped.figure(f"all four cases cpu_s {time.process_time() - began:.1f}")
    stopped.close()
    await stop(plant)


# STALE ENTRIES AND SEARCH

S_SEARCH, S_HOLD, S_COUNT, S_VERIFY = 3, 8, 24, 25
STALE_POINTS = (24.0, 16.0)   # RUN at 6.0 GHz, then the hop to 4.0 GHz
COUNT_CYCLES = 256            # rtl/atc_seq.sv: the count on RUN's gate, 2^K_COUNT reference cycles
COUNT_MODULUS = 16            # counted at band search's modulus
RUN_CLOSE_LIMIT = 1024        # RUN to FDC on: two gates, two conversions, the band steps and the hold
SEARCH_GAP = 10               # reference periods missing in band search
FINE_FAST = 12                # rtl/atc_bandsearch.sv: S_FINE_FAST, the window at fine 16


def count_ppm(n):
    """One count of the count on RUN at N, in ppm."""
    if n <= 0:
        raise ValueError("count_ppm: N must be positive")
    return COUNT_MODULUS / (n * COUNT_CYCLES) * 1e6


async def watch_states(dut, states):
    while True:
        await RisingEdge(dut.clk_ref)
        states.add(int(dut.ctrl.state.value))


async def stale_entry(dut, name, calibrated, running):
    """Table of 6.0 and 4.0 GHz calibrated at one temperature end and locked at 6.0 GHz, the
    loop stopped and taken to the other end, RUN at 6.0 GHz and the hop to 4.0 GHz."""
    case = Case(name)
    cpu = time.process_time()
    bus, plant = await start(dut)
    speeds = {"-40 C": 1.0, "125 C": 1.0 + heating(plant)}
    plant.dco.speed = speeds[calibrated]
    reached = await calibrate_table(bus, STALE_POINTS, 2 * CAL_PERIODS)
    case.check(reached == S_LOCK, f"lock at 6.0 GHz after calibration at {calibrated} (state {reached})")
    await settle_lock(bus, 128)
    plant.command_pending = True
    await bus.write(CMD, C_STOP)
    await bus.wait_state(S_IDLE, 256)
    drift_before = await bus.drift()
    band_entry = (await bus.entry(0))[1] >> 8 & 0x3F
    moved = speeds[running] / speeds[calibrated] - 1
    plant.dco.speed = speeds[running]

    # RUN: count, move, verify, hold, FDC on
    n = STALE_POINTS[0]
    await bus.write(CMD, C_RUN)
    states, periods, preset = set(), 0, None
    while int(dut.fdc_on.value) == 0 and periods < RUN_CLOSE_LIMIT + 256:
        await RisingEdge(dut.clk_ref)
        periods += 1
        state = int(dut.ctrl.state.value)
        states.add(state)
        if state == S_HOLD and preset is None:
            preset = (int(dut.ctrl.seq.band.value), int(dut.ctrl.seq.fine.value))
        if state == S_ERROR:
            break
    t_close = plant.now()
    closed = int(dut.fdc_on.value) == 1
    case.check(closed and periods <= RUN_CLOSE_LIMIT,
               f"RUN to FDC on in {periods} periods (limit {RUN_CLOSE_LIMIT}), error {(await bus.read(ERROR)) & 0xF}")
    case.check({S_COUNT, S_VERIFY} <= states, f"count and verify (states {sorted(states)})")
    preset_hz = None
    if preset is not None:
        preset_hz = plant_model.preset_error_hz(plant.dco.frequency(int(dut.pv.value), *preset), n)
    case.check(preset_hz is not None and abs(preset_hz) <= PRESET_ALLOWANCE_HZ,
               f"preset {preset} off by {preset_hz} Hz, allowance {PRESET_ALLOWANCE_HZ / 1e6:.0f} MHz")

    reached = await bus.wait_state((S_LOCK, S_ERROR), LOCK_PERIODS)
    to_lock = periods_to_lock(plant, t_close)
    case.check(reached == S_LOCK and to_lock is not None and to_lock <= LOCK_PERIODS_LIMIT,
               f"lock {to_lock} periods after FDC on (limit {LOCK_PERIODS_LIMIT})")
    await settle_lock(bus, 128)
    error = plant.error_ppm(n)
    drift_ppm = await bus.drift()
    expected = drift_before + moved * 1e6
    case.check(abs(error) < LOCK_LIMIT_PPM, f"frequency error {error:.1f} ppm")
    case.check(abs(drift_ppm - expected) <= 2 * count_ppm(n),
               f"DRIFT {drift_ppm} ppm against {expected:.0f} (two counts {2 * count_ppm(n):.0f})")

    # HOP TO 4.0 GHZ FROM THE DRIFT TERM, NEVER COUNTED
    _, nint_from, alpha_from = n_word(n)
    hop_states = set()
    watcher = cocotb.start_soon(watch_states(dut, hop_states))
    settle, hop_preset, locked, _, _ = await hop(bus, plant, 1, STALE_POINTS[1], case, nint_from, alpha_from,
                                                 "hop to 4.0 GHz")
    watcher.cancel()
    case.check(settle is not None and settle <= HOP_SETTLE_S, f"hop settles within 1 us ({settle})")
    case.check(not hop_states & {S_COUNT, S_VERIFY, S_SEARCH}, f"the hop does not count (states {sorted(hop_states)})")
    case.figure(f"calibrated {calibrated} run {running} moved {moved * 100:+.1f} % run_to_fdc_periods {periods} "
                f"(limit {RUN_CLOSE_LIMIT}) band {band_entry}->{preset[0] if preset else None} "
                f"preset_mhz {preset_hz / 1e6 if preset_hz is not None else float('nan'):+.1f} "
                f"lock_periods {to_lock} (limit {LOCK_PERIODS_LIMIT}) drift_ppm {drift_ppm} (expected {expected:.0f}) "
                f"error_ppm {error:.1f}")
    case.figure(f"hop 6.0->4.0GHz preset_mhz {hop_preset / 1e6 if hop_preset is not None else float('nan'):+.1f} "
                f"settle_us {'never' if settle is None else f'{settle * 1e6:.3f}'} (limit 1) locked {int(locked)}")
    case.figure(f"cpu_s {time.process_time() - cpu:.1f}")
    case.close()
    await stop(plant)


@cocotb.test()
async def stale_entry_cooled(dut):
    """The failing case of the design review: a table made at 125 C, RUN at -40 C."""
    await stale_entry(dut, "stale_entry_cooled", "125 C", "-40 C")


@cocotb.test()
async def stale_entry_heated(dut):
    await stale_entry(dut, "stale_entry_heated", "-40 C", "125 C")


async def gap_in_search(dut, plant, gap):
    """The reference stops after a falling edge for `gap` periods. Returns the reference periods
    from the first missing edge to the watchdog's report, None if it never came."""
    await FallingEdge(dut.clk_ref)
    t_missing = plant.now() + plant_model.T_REF / 2
    t_back = t_missing + gap * plant_model.T_REF
    plant.reference_gap = (t_missing, t_back)
    dut.ref_on.value = 0
    fired = None
    while plant.now() < t_back - plant_model.T_REF:
        await Timer(T_REF_PS // 8, unit="ps")
        if fired is None and int(dut.ctrl.ref_lost_div.value) == 1:
            fired = (plant.now() - t_missing) / plant_model.T_REF
    await plant.until(t_back - plant_model.T_REF / 2)
    dut.ref_on.value = 1
    return fired


@cocotb.test()
async def search_reference_gap(dut):
    """Ten reference periods missing in band search's fine-16 window at 4.0 GHz, the slowest
    divider of the windows that measure KDCO: error 13, no entry, loop held open."""
    case = Case("search_reference_gap")
    cpu = time.process_time()
    bus, plant = await start(dut)
    word, _, _ = n_word(16.0)
    await bus.write(N_REG, word)
    await bus.write(CMD, C_CAL)
    search = dut.ctrl.bandsearch
    while not (int(search.state.value) == FINE_FAST and int(search.gate.value) == 1):
        await First(ValueChange(search.state), ValueChange(search.gate))
    await Timer(1000 * T_REF_PS, unit="ps")
    fired = await gap_in_search(dut, plant, SEARCH_GAP)
    case.check(fired is not None, f"the watchdog fired within the gap of {SEARCH_GAP} ({fired})")
    await expect_error(dut, bus, plant, case, 13, 2048, label=f"gap {SEARCH_GAP} fired_after_periods "
                       f"{'never' if fired is None else f'{fired:.2f}'} ")
    entry = await bus.entry(0)
    status = await bus.read(STATUS)
    _, _, lost, cause = status_fields(status)
    case.check(not entry[0] & 0x8000, f"entry 0 not valid (word 0 {entry[0]:#06x})")
    case.check(await bus.read(PV_REG) == 0 and await bus.read(BANDSTEP) == plant.band_step,
               "PV and BANDSTEP unwritten")
    case.check(lost and cause == 4, f"lost with cause 4 ({status:#06x})")
    case.figure(f"cpu_s {time.process_time() - cpu:.1f}")
    case.close()


# LOSS AND REFERENCE EDGES

EDGE_POINTS = (16.0, 24.0)
EDGE_GAPS = (1, 2, 3)             # reference edges missing
EDGE_RETURNS = (0.0, 0.37, 0.87)  # the return's delay after the grid, in periods
RUNTS_NS = (0.5, 1.05, 1.5, 2.5, 3.5)
RUNT_WIDTH_S = 250e-12            # the reference inverted for this long to make a runt edge
LOSS_EDGES = 2                    # LOCK low by the second reference edge, the return or runt counted
RELOCK_AFTER_LOSS = 256           # LOCK low to LOCK high again
EDGE_SETTLE = 48                  # periods in lock between two disturbances
CAUSE_PAIRING = 6
EDGE_UNDISTURBED = 512            # periods in lock before the first disturbance, for its rail count


def edge_case_names(n):
    point = f"{n * 0.25:.1f}ghz"
    return [f"ref_gap_{gap}_{point}" for gap in EDGE_GAPS] + [f"ref_runt_{runt:.2f}ns_{point}" for runt in RUNTS_NS]


async def runt_edge(dut, plant, delay_s):
    """One more rising reference edge delay_s after a normal one; returns its time."""
    await RisingEdge(dut.clk_ref)
    t_runt = plant.now() + delay_s
    plant.runt_at(t_runt)
    if delay_s < plant_model.T_REF / 2:
        await plant.until(t_runt - RUNT_WIDTH_S)
        dut.ref_runt.value = 1
        await plant.until(t_runt)
        dut.ref_runt.value = 0
    else:
        await plant.until(t_runt)
        dut.ref_runt.value = 1
        await plant.until(t_runt + RUNT_WIDTH_S)
        dut.ref_runt.value = 0
    return t_runt


async def lock_low_edges(dut, plant, t_edge, limit=8):
    """Reference edges from the one at t_edge (counted as the first) to LOCK low, 0 if LOCK was
    low before it, None if it stayed high for `limit` edges; and the time LOCK was seen low."""
    if plant.now() < t_edge and int(dut.lock.value) == 0:
        return 0, plant.now()
    await plant.until(t_edge + 100e-12)
    for count in range(1, limit + 1):
        if int(dut.lock.value) == 0:
            return count, plant.now()
        await RisingEdge(dut.clk_ref)
        await Timer(100, unit="ps")
    return None, plant.now()


async def watch_disturbance(dut, bus, plant, case, label, disturb):
    """One disturbance in lock: LOCK and cause, periods at a rail, band steps, relock.
    Returns (lock low edges, relock periods)."""
    band_before = int(dut.cb.value)
    first = len(plant.ref_t)
    t_edge = await disturb()
    edges, t_low = await lock_low_edges(dut, plant, t_edge)
    for _ in range(2 * RELOCK_AFTER_LOSS):
        await FallingEdge(dut.clk_ref)
        if int(dut.lock.value) == 1:
            break
    relock = periods_to_lock(plant, t_low) if edges is not None else None
    status = await bus.read(STATUS)
    _, _, lost, cause = status_fields(status)
    codes, bands = plant.ref_code[first:], plant.ref_band[first:]
    rails = sum(1 for code in codes if code in (0, plant_model.FINE_UNITS))
    steps = sum(1 for a, b in zip(bands, bands[1:]) if a != b) + (bool(bands) and bands[0] != band_before)
    causes = (CAUSE_PAIRING, 4) if label.startswith("gap") else (CAUSE_PAIRING,)
    case.check(edges is not None and edges <= LOSS_EDGES,
               f"{label}: LOCK low {edges} reference edges after the disturbing edge (limit {LOSS_EDGES})")
    case.check(lost and cause in causes, f"{label}: lost with cause {cause}, expected {' or '.join(map(str, causes))}")
    case.check(rails == 0, f"{label}: fine code at a rail in {rails} periods")
    case.check(steps == 0, f"{label}: {steps} band steps")
    case.check(relock is not None and relock <= RELOCK_AFTER_LOSS,
               f"{label}: lock again {relock} periods after the loss (limit {RELOCK_AFTER_LOSS})")
    await bus.write(STATUS, 0x20)
    await settle_lock(bus, EDGE_SETTLE)
    case.figure(f"{label}: lock_low_edges {edges} cause {cause} rail_periods {rails} in {len(codes)} "
                f"band_steps {steps} relock_periods {relock}")
    return edges, relock


@cocotb.test()
async def reference_edges_in_lock(dut):
    """Gaps of one to three reference edges back on the grid or 0.37 and 0.87 of a period late,
    and one runt edge 0.5 to 3.5 ns after a normal edge, in lock at 4.0 and 6.0 GHz: LOCK falls
    with the pairing cause, the FDC restarts from the kept codes, no rail, no band step, lock again.
    Both points are calibrated in hop mode, and 6.0 GHz is reached by a hop."""
    began = time.process_time()
    bus, plant = await start_hop_points(dut, EDGE_POINTS)
    for index, n in enumerate(EDGE_POINTS):
        names = edge_case_names(n)
        reached, _ = await reach_point(bus, plant, index)
        await settle_lock(bus, 128)
        cases = {name: Case(name) for name in names}
        for name in names:
            cases[name].check(reached == S_LOCK, f"lock at {n * 0.25:.1f} GHz before the disturbances (state {reached})")
        if reached == S_LOCK:
            # periods at a rail in lock with no disturbance, over as many periods as the cases take
            first = len(plant.ref_code)
            await settle_lock(bus, EDGE_UNDISTURBED)
            quiet = plant.ref_code[first:]
            rails = sum(1 for code in quiet if code in (0, plant_model.FINE_UNITS))
            cases[names[0]].figure(f"undisturbed lock: rail_periods {rails} in {len(quiet)} periods, "
                                   f"codes {min(quiet)}..{max(quiet)}")
            for gap, name in zip(EDGE_GAPS, names):
                for late in EDGE_RETURNS:
                    async def gap_back(gap=gap, late=late):
                        _, t_back, _ = await stop_reference(dut, plant, gap, late)
                        return t_back
                    await watch_disturbance(dut, bus, plant, cases[name], f"gap {gap} back {late:.2f} late", gap_back)
                plant.reference_gap = None
            for runt, name in zip(RUNTS_NS, names[len(EDGE_GAPS):]):
                async def runt_back(runt=runt):
                    return await runt_edge(dut, plant, runt * 1e-9)
                await watch_disturbance(dut, bus, plant, cases[name], f"runt {runt:.2f} ns", runt_back)
        error = plant.error_ppm(n)
        for name in names:
            cases[name].check(abs(error) < LOCK_LIMIT_PPM, f"frequency error {error:.1f} ppm after the last disturbance")
        cases[names[-1]].figure(f"cpu_s {time.process_time() - began:.1f} for the reference-edge cases on this plant so far")
        for name in names:
            cases[name].close()
    await stop(plant)


# RAIL LOSS AFTER 16 PERIODS AND THE FALLBACK TO BAND SEARCH
# Band 0 and band 63 lie outside 4.0-6.0 GHz at the PV calibration chooses, so these cases run
# at PV 0, as reset leaves it, with the oscillator scaled so that the end band of each plant
# least far from 4.0-6.0 GHz holds the point 2.5 codes from its rail.

RAIL_ROOM = 2.0                  # codes from the rail to the settled code
RAIL_CYCLES = 16                 # rtl/atc_lockdet.sv
RAIL_WATCH = 1024                # periods in lock with the ripple touching the rail
RAIL_BEYOND = 4.5                # codes beyond the rail after the oscillator moves
PRESET_MARGIN = 4
RECOVER_CYCLES = 512             # rtl/atc_seq.sv
RESTART_LIMIT = 2


def rail_point(dco, pv=0):
    """(band, N, speed): the end band and point needing the least scaling of the oscillator."""
    best = None
    for band, code in ((0, RAIL_ROOM), (plant_model.BANDS - 1, plant_model.FINE_UNITS - RAIL_ROOM)):
        f = dco.frequency(pv, band, code)
        n = min(max(f / plant_model.F_REF, 16.25), 23.75)
        n = round(n * 256) / 256
        speed = n * plant_model.F_REF / f
        if best is None or abs(math.log(speed)) < abs(math.log(best[2])):
            best = (band, n, speed)
    return best


@cocotb.test()
async def rail_at_an_end_band(dut):
    """A settled code 2.5 codes from the rail of an end band: the ripple touches the rail and lock
    holds. Then the oscillator moves 4.5 codes beyond the rail: lock falls with cause 3 after 16
    periods at the rail, the FDC restarts twice without lock, band search of the entry finds the
    point beyond every band, and error 11 opens the loop."""
    began = time.process_time()
    ripple = Case("rail_ripple_at_end_band")
    held = Case("rail_held_at_end_band")
    bus, plant = await start(dut)
    band_end, n, speed = rail_point(plant.dco)
    plant.dco.speed = speed
    # a preset keeps 4 codes from the rail (rtl/atc_seq.sv RAIL_MARGIN), the loop closes the rest
    preset = PRESET_MARGIN if band_end == 0 else plant_model.FINE_UNITS - PRESET_MARGIN
    band, fine = await write_entry(bus, plant, 0, n, fine=preset)
    ripple.check(band == band_end, f"entry at band {band}, expected {band_end}")
    # RUN counts the oscillator at the preset for about 330 cycles before the loop closes
    await bus.write(CMD, C_RUN)
    reached = await bus.wait_state((S_RUN, S_LOCK, S_ERROR), 1024, poll=4)
    if reached == S_RUN:
        reached = await bus.wait_state((S_LOCK, S_ERROR), LOCK_PERIODS)
    ripple.check(reached == S_LOCK, f"lock at N = {n:.4f}, band {band}, fine {fine} (state {reached})")

    # RIPPLE ON THE RAIL, LOCK HELD
    touches = longest = run = drops = 0
    codes = []
    for _ in range(RAIL_WATCH):
        await FallingEdge(dut.clk_ref)
        at_rail = int(dut.ctrl.fine_rail.value) == 1
        touches += at_rail
        run = run + 1 if at_rail else 0
        longest = max(longest, run)
        drops += int(dut.lock.value) == 0
        codes.append(bin(int(dut.ft.value)).count("1"))
    ripple.check(touches > 0, f"the PI output reached the rail in {touches} of {RAIL_WATCH} periods")
    ripple.check(drops == 0 and longest < RAIL_CYCLES,
                 f"lock held in every period ({drops} without), longest run at the rail {longest}")
    ripple.figure(f"band {band} N {n:.4f} speed {speed:.3f} preset {fine} mean_code {np.mean(codes):.1f}: "
                  f"rail_touches {touches} in {RAIL_WATCH} "
                  f"longest_run {longest} lock_low_periods {drops}")
    ripple.close()

    # HELD AT THE RAIL: CAUSE 3, RESTARTS, BAND SEARCH, ERROR 11
    kdco = plant.dco.kdco(int(dut.pv.value), band)
    side = -1 if band == 0 else 1   # a faster oscillator needs more fine units
    plant.dco.speed *= 1 + side * (RAIL_ROOM + RAIL_BEYOND) * kdco / (n * plant_model.F_REF)
    run = periods = 0
    low_run = None
    states = set()
    for periods in range(1, 4 * RAIL_CYCLES * 4):
        await FallingEdge(dut.clk_ref)
        run = run + 1 if int(dut.ctrl.fine_rail.value) == 1 else 0
        if int(dut.lock.value) == 0:
            low_run = run
            break
    status = await bus.read(STATUS)
    _, _, lost, cause = status_fields(status)
    held.check(low_run is not None and RAIL_CYCLES <= low_run <= RAIL_CYCLES + 2,
               f"LOCK low after {low_run} periods running at the rail ({RAIL_CYCLES}, +2 for the sampling)")
    held.check(lost and cause == 3, f"lost with cause {cause}, expected 3")
    error, opened_at = 0, None
    t_loss = plant.now()
    for _ in range((RESTART_LIMIT + 1) * RECOVER_CYCLES // 16 + 64):
        states.add(await bus.state())
        error = (await bus.read(ERROR)) & 0xF
        if S_SEARCH in states and opened_at is None:
            opened_at = round((plant.now() - t_loss) / plant_model.T_REF)
        if error:
            break
        await Timer(16 * T_REF_PS, unit="ps")
    if S_SEARCH in states and not error:
        await bus.wait_state(S_ERROR, 400000, poll=1024)
        error = (await bus.read(ERROR)) & 0xF
    held.check(S_RERUN in states, f"the FDC restarts after the loss (states {sorted(states)})")
    held.check(opened_at is not None and (RESTART_LIMIT + 1) * RECOVER_CYCLES - 32 <= opened_at
               <= (RESTART_LIMIT + 1) * RECOVER_CYCLES + 64,
               f"band search {opened_at} periods after the loss, expected {(RESTART_LIMIT + 1) * RECOVER_CYCLES} "
               f"(+64 for the polling)")
    held.check(error == 11, f"error code {error}, expected 11")
    await held_open(dut, 64, held, "after error 11")
    held.figure(f"lock_low_after_rail_periods {low_run} cause {cause} band_search_after_periods {opened_at} "
                f"error_code {error} cpu_s {time.process_time() - began:.1f}")
    held.close()
    await stop(plant)
