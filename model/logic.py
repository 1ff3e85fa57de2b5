import math
from dataclasses import dataclass

# RTL CONSTANTS (rtl/atc_filter.sv)
PHASE_FRAC = 8
KP_FRAC = 3
KI_FRAC = 6
SUM_FRAC = PHASE_FRAC + KI_FRAC
PHASE_WIDTH = 24
INTEG_LIMIT = 128
RAIL_MARGIN = 4
FINE_MAX = 64
FINE_POLARITY = -1
FINE_FRAC = 8   # fraction bits the fine code's ΔΣ keeps
MEAN_SHIFT = 4  # the integrator's mean follows it by 1/16 a period

PHASE_MAX = (1 << (PHASE_WIDTH - 1)) - 1
PHASE_MIN = -(1 << (PHASE_WIDTH - 1))
INTEG_MAX = INTEG_LIMIT << SUM_FRAC
INTEG_MIN = -INTEG_MAX

# LOCK DETECTION (rtl/atc_lockdet.sv with the bound that atc_ctrl sets)
LOCK_BOUND = 64     # 1/256 cycle, on the 16-period mean of the phase after QNC
LOCK_CYCLES = 64
MEAN_CYCLES = 16
LOSS_BOUND = 1024
CAUSE_END_CODE, CAUSE_PHASE, CAUSE_RAIL, CAUSE_REFERENCE, CAUSE_DIVIDER = 1, 2, 3, 4, 5

# SEQUENCER (rtl/atc_seq.sv): reference edges from the one that asks for a ppm conversion
# to the one that leaves its state (start pulse, 51 quotient bits, done, and the state's edge)
CONVERSION_CYCLES = 55
RAIL_CYCLES = 16   # fine code at a rail this long out of lock steps the band
RERUN_CYCLES = 4   # reference edges the divider is held when the FDC restarts
WATCHDOG_EDGES = 4 # rtl/atc_watchdog.sv

# GAIN NORMALISATION
# kp and ki are eight-bit ports, so the normalised codes saturate at 255. The constants
# set a 4.4 MHz bandwidth with 1.7 dB of peaking; 201062 and 64341 gave 6.6 MHz and 2.05 dB.
KP_NUM = 142000
KI_NUM = 23000
GAIN_MAX = 255


def clamp(value, low, high):
    return low if value < low else high if value > high else value


def decode(count):
    """(y, e_hat in quarters) from the number of comparators above their taps, 0..19."""
    if not 0 <= count <= 19:
        raise ValueError(f"comparator count {count} outside 0..19")
    y = (count >> 2) - 2
    e_hat = 2 - (count & 3)
    return y, e_hat


def normalised_gains(kdco_khz, kp_num=KP_NUM, ki_num=KI_NUM):
    """kp = round(KP_NUM / kdco), ki = round(KI_NUM / kdco), kdco in kHz per fine LSB."""
    if not kdco_khz > 0:
        raise ValueError(f"oscillator gain {kdco_khz} kHz per LSB is not positive")
    # half up, as atc_gainnorm rounds; Python's round() takes a half to the even side
    kp = clamp(math.floor(kp_num / kdco_khz + 0.5), 1, GAIN_MAX)
    ki = clamp(math.floor(ki_num / kdco_khz + 0.5), 1, GAIN_MAX)
    return kp, ki


@dataclass
class Filter:
    """atc_filter with atc_qnc ahead of it, one call a reference edge.

    phase and integ are the registers in their own fixed-point units (2^-8 cycle and
    2^-14 fine LSB); code is the registered fine code, fine_base the preset in use and
    band the band code. level is the PI output that the code's ΔΣ takes, and
    shape_error the ΔΣ's error register, both in 2^-FINE_FRAC fine LSB. clamped and rail
    are judged on level, not on the shaped code. integ_mean is the integrator's one-pole
    mean in 2^-(14 + MEAN_SHIFT) fine LSB, which integ_code rounds for the drift term and
    the write-back. Re-centring runs only with recentre_enable set and band_step above zero.
    """
    kp: int
    ki: int
    fine_preset: int
    qnc_enable: bool = True
    band_preset: int = 0
    recentre_enable: bool = False
    reload_enable: bool = False
    band_step: int = 0
    phase: int = 0
    integ: int = 0
    e_previous: int = 0
    code: int = 0
    clamped: bool = False
    rail_high: bool = False
    rail_low: bool = False
    level: int = 0
    shape_error: int = 0
    integ_mean: int = 0
    fine_base: int = 0
    band: int = 0
    recentred: bool = False
    phase_qnc: int = 0

    def __post_init__(self):
        self.code = self.fine_preset
        self.level = self.fine_preset << FINE_FRAC
        self.fine_base = self.fine_preset
        self.band = self.band_preset

    def step(self, y, e_hat, alpha_code, run=True, load=False, end_code=False, hold=False):
        """One reference edge. An end code holds the phase and the integrator; hold (the FDC
        restarting after a loss) clears the phase, keeps integrator, band and preset, and takes
        each sample's estimate as the QNC's last one."""
        if not (-2 <= y <= 2 and -2 <= e_hat <= 2 and -128 <= alpha_code <= 127):
            raise ValueError(f"filter input out of range: y {y}, e_hat {e_hat}, alpha {alpha_code}")
        active = run or hold
        measuring = run and not hold and not end_code

        # QNC
        qnc = (self.e_previous - e_hat) if self.qnc_enable else 0
        if measuring or hold:
            self.e_previous = e_hat

        # PHASE
        if hold:
            acc_next = 0
        elif not measuring:
            acc_next = self.phase
        else:
            acc_next = clamp(self.phase + (y << PHASE_FRAC) + alpha_code, PHASE_MIN, PHASE_MAX)
        p = clamp(acc_next + ((qnc << (PHASE_FRAC - 2)) if measuring else 0), PHASE_MIN, PHASE_MAX)

        # PI
        integ_next = clamp(self.integ + p * self.ki, INTEG_MIN, INTEG_MAX) if measuring else self.integ

        # RE-CENTRING
        integ_lsb = (integ_next + (1 << (SUM_FRAC - 1))) >> SUM_FRAC
        level = self.fine_base + FINE_POLARITY * integ_lsb
        level_up, level_down = level - self.band_step, level + self.band_step
        allowed = run and not hold and not load and self.recentre_enable and not self.recentred and self.band_step != 0
        step_up = allowed and self.band != 63 and level > FINE_MAX - RAIL_MARGIN and level_up >= RAIL_MARGIN
        step_down = allowed and self.band != 0 and level < RAIL_MARGIN and level_down <= FINE_MAX - RAIL_MARGIN
        # out of lock, a code held at a rail restarts the loop one band over
        reload_allowed = run and not hold and not load and self.reload_enable and not self.recentred and self.band_step != 0
        reload_up = reload_allowed and self.band != 63 and self.rail_high
        reload_down = reload_allowed and self.band != 0 and self.rail_low
        reload = reload_up or reload_down

        integ_kept = integ_next - (integ_lsb << SUM_FRAC) if step_up or step_down else integ_next
        base_next = level_up if step_up else level_down if step_down else self.fine_base

        u = ((p * self.kp) << (KI_FRAC - KP_FRAC)) + integ_kept

        # FINE CODE: FIRST-ORDER ERROR-FEEDBACK ΔΣ
        shaping = active and not load and not reload
        if not active or load:
            fine_level = self.fine_preset << FINE_FRAC
        elif reload:
            fine_level = self.fine_base << FINE_FRAC
        else:
            shift = SUM_FRAC - FINE_FRAC
            fine_level = ((base_next << SUM_FRAC) + FINE_POLARITY * u + (1 << (shift - 1))) >> shift
        shaped = fine_level + (self.shape_error if shaping else 0)
        wide = (shaped + (1 << (FINE_FRAC - 1))) >> FINE_FRAC
        self.shape_error = shaped - (wide << FINE_FRAC) if shaping else 0
        self.code = clamp(wide, 0, FINE_MAX)
        self.level = fine_level
        self.clamped = fine_level < 0 or fine_level > FINE_MAX << FINE_FRAC
        self.rail_high = fine_level >= FINE_MAX << FINE_FRAC
        self.rail_low = fine_level <= 0
        self.phase = acc_next if active and not reload else 0
        self.phase_qnc = p if active and not reload else 0
        self.recentred = step_up or step_down or reload
        # INTEGRATOR MEAN, MOVED WITH THE INTEGRATOR AT A BAND STEP
        moved = self.integ_mean - (integ_lsb << (SUM_FRAC + MEAN_SHIFT)) if step_up or step_down else self.integ_mean
        mean_limit = INTEG_MAX << MEAN_SHIFT
        self.integ_mean = 0 if not active or load or reload else \
            clamp(moved + (((integ_kept << MEAN_SHIFT) - moved) >> MEAN_SHIFT), -mean_limit, mean_limit)

        if not active or load:
            self.integ, self.band, self.fine_base = 0, self.band_preset, self.fine_preset
        elif reload:
            self.integ = 0
            self.band += 1 if reload_up else -1
        else:
            self.integ = integ_kept
            self.band += 1 if step_up else -1 if step_down else 0
            self.fine_base = base_next & 0x7F
        return self.code

    @property
    def integ_code(self):
        """The integrator's mean in whole fine LSBs, code direction, as atc_filter's integ_code."""
        whole = (self.integ_mean + (1 << (SUM_FRAC + MEAN_SHIFT - 1))) >> (SUM_FRAC + MEAN_SHIFT)
        return FINE_POLARITY * whole

    @property
    def rail(self):
        """The PI output at or beyond a rail, which the lock detector reads."""
        return self.rail_high or self.rail_low


@dataclass
class LockDetector:
    """atc_lockdet, one call a reference edge with the filter's phase register before that edge.

    Lock needs LOCK_CYCLES / MEAN_CYCLES windows in a row whose mean phase lies within
    LOCK_BOUND; loss is judged in lock on each period; a watchdog clears lock at any time.
    lost and cause stay until clear(), and lock is looked for again after a loss."""
    bound: int = LOCK_BOUND
    lock: bool = False
    lost: bool = False
    cause: int = 0
    total: int = 0
    periods: int = 0
    windows: int = 0
    end_code_last: bool = False

    def clear(self):
        self.lost, self.cause = False, 0

    def _empty(self):
        self.total, self.periods, self.windows = 0, 0, 0

    def step(self, run, phase, end_code=False, fine_rail=False, band_left=True, ref_lost=False,
             div_stopped=False):
        if ref_lost or div_stopped:
            self.lock, self.lost = False, True
            self.cause = CAUSE_REFERENCE if ref_lost else CAUSE_DIVIDER
            self._empty()
            self.end_code_last = False
            return self.lock
        if not run:
            self.lock, self.end_code_last = False, False
            self._empty()
            return self.lock
        end_code_last, self.end_code_last = self.end_code_last, end_code
        if self.lock:
            if end_code and end_code_last:
                self.lock, self.lost, self.cause = False, True, CAUSE_END_CODE
            elif abs(phase) > LOSS_BOUND:
                self.lock, self.lost, self.cause = False, True, CAUSE_PHASE
            elif fine_rail and not band_left:
                self.lock, self.lost, self.cause = False, True, CAUSE_RAIL
            self._empty()
        elif end_code and end_code_last:
            self._empty()
        elif self.periods == MEAN_CYCLES - 1:
            inside = abs(self.total + phase) <= self.bound * MEAN_CYCLES
            self.total, self.periods = 0, 0
            if not inside:
                self.windows = 0
            elif self.windows == LOCK_CYCLES // MEAN_CYCLES - 1:
                self.windows, self.lock = LOCK_CYCLES // MEAN_CYCLES, True
            else:
                self.windows += 1
        else:
            self.total += phase
            self.periods += 1
        return self.lock


@dataclass
class RecentreGate:
    """When atc_seq lets the filter step the band: re-centring in LOCK, once lock has held
    LOCK_CYCLES since the preset and the write-back's conversion has ended; a restart one
    band over out of lock, once the fine code has sat at a rail for RAIL_CYCLES; neither
    during a conversion. A band step converts its codes into drift, except before the first
    lock of an entry that has not settled."""
    settle: int = 0
    written: bool = False
    busy: int = 0
    snapping: bool = False
    settled: bool = False
    railed: int = 0
    previous: tuple = (False, False, False, False)  # in RUN, clamped, recentred, end code at the last edge

    def preset(self, settled=False):
        self.settle, self.written, self.busy, self.snapping = 0, False, 0, False
        self.settled, self.railed, self.previous = settled, 0, (False, False, False, False)

    def step(self, lock, recentred, clamped=False, end_code=False):
        """Call once a reference edge after the filter; returns (recentre_enable, reload_enable)
        for the next edge. end_code is the sample the filter took at this edge."""
        lock_ok = lock and self.settle >= LOCK_CYCLES
        self.settle = min(self.settle + 1, LOCK_CYCLES)

        # the sequencer counts the filter's clamp one edge late, and only periods whose
        # sample lay inside the ADC's window
        in_run, was_clamped, was_recentred, was_end = self.previous
        if not in_run or was_recentred:
            self.railed = 0
        elif not was_end:
            self.railed = min(self.railed + 1, RAIL_CYCLES) if was_clamped else 0

        if self.busy:
            self.busy -= 1
            if self.busy == 0 and self.snapping:
                self.written, self.snapping = True, False
        elif recentred:
            if self.written or self.settled:
                self.busy = CONVERSION_CYCLES
        elif lock_ok and not self.written:
            self.busy, self.snapping = CONVERSION_CYCLES, True
        self.previous = (self.busy == 0 and not lock_ok, clamped, recentred, end_code)

        if self.busy or recentred:
            return False, False
        return lock_ok and self.written, not lock_ok and self.railed == RAIL_CYCLES
