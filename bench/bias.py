#!/usr/bin/env python3
"""FDC gain k of atc_bias and atc_cp on the UP path and from the DN drop, with atc_adc on VC.

The pump runs a loop's cycle in each reference period: UP from the reference edge, the
comparator clock after the divider edge, then DN for six DCO periods. The deck runs
twice, the second time with the divider edge of each measured period moved later by
SHIFT. k on the UP path is the sample's change between the two runs, in ladder steps,
for a shift of one DCO period; k from the DN drop is the drop of VC over one DN pulse in
ladder steps, divided by six.
"""

import argparse
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import bias_start  # noqa: E402
from bench import signoff_env  # noqa: E402

T_REF = bias_start.T_REF
FIRST_EDGE = bias_start.FIRST_EDGE
M_CYCLES = 6
MAIN_CODE = 20

# PERIOD PLAN
# (ICP code, UP and DN in this period); the code is the loop's Nint, and T_OC is six
# periods of Nint x fref. The first period only releases PRE ahead of its DN pulse.
# The drain regulator takes about 8 ns to settle after a code step, so 16 and 24 are
# read in the third full period of their code, 10 ns after the step.
PLAN = [(20, False), (20, True), (20, True), (16, True), (16, True), (16, True), (24, True), (24, True), (24, True),
        (24, None)]
MEASURED = {20: 2, 16: 5, 24: 8}
IDLE = 9  # no pump activity: the bias block's power is read here

# TIMING INSIDE A PERIOD, FROM THE REFERENCE EDGE
UP_START = 50e-12  # the phase detector's delay to UP
CKADC_AFTER_DIV = 140e-12
CKADC_WIDTH = 170e-12
DN_AFTER_DIV = 200e-12
PRE_RELEASE = 0.9e-9
EDGE = 20e-12
SETTLE = 150e-12  # after DN falls, before VC is read
SHIFT = 25e-12  # divider edge step of the second run, an eighth of a DCO period at ICP 20
SAMPLE_LEAD = 20e-12  # VC is read this long before the comparator clock's edge

# TIME STEP
# The sign-off bench steps at most 5 ps, far below a fiftieth of the reference period.
# Against 2 ps, a copy at tt moved UP, DN and CKADC edges by 0.15 ps at most and k on the
# UP path by 0.06 % at most. Where a run stops at one step (at ff, Newton fails on the
# reference input 35 ps in at 5 ps; at tt, 10 ps ended the run silently 0.1 ns in), both
# runs go again at the next, down to the full sweep's 2 ps.
MAX_STEPS = (5e-12, 4e-12, 2e-12)
FULL_STEP = 2e-12
ARGS_VARIABLE = "BIAS_ARGS"

GATE = [".subckt bench_gate VDD VSS A Y fins=3",
        "NP Y A VDD VDD pmos_rvt l=20n nfin={fins}",
        "NN Y A VSS VSS nmos_rvt l=20n nfin={fins}",
        "CY Y VSS {0.15f*wfac}",
        ".ends bench_gate"]


def env(name):
    return signoff_env.env(name, "bias")


def control_drivers(controls, vdd):
    """Each control from a pulse source through 200 ohm and a kit-sized gate, with its wire load."""
    lines = []
    for name, pulses, fins in controls:
        lines += [f"V{name} {name.lower()}src 0 pwl({pulses_pwl(pulses, vdd)})",
                  f"R{name} {name.lower()}src {name.lower()}in {{200*rfac}}",
                  f"C{name} {name.lower()}in 0 {{0.15f*wfac}}",
                  f"X{name} vdd 0 {name.lower()}in {name} bench_gate fins={fins}",
                  f"CW{name} {name} 0 {{1f*wfac}}"]
    return lines


def t_oc(code):
    return M_CYCLES / (code / T_REF)


def schedule(shift=0.0, plan=PLAN, measured=MEASURED):
    """Rise and fall times of UP, DN and CKADC, and the code's changes; the measured
    periods' divider edges are moved by shift."""
    up, dn, ckadc, codes = [], [], [], []
    measured = set(measured.values())
    for period, (code, active) in enumerate(plan):
        edge = FIRST_EDGE + period * T_REF
        codes.append((edge - 0.5e-9, code))
        if active is None:
            continue
        div = edge + UP_START + t_oc(code) + (shift if period in measured else 0.0)
        if active:
            up.append((edge + UP_START, div))
        ckadc.append((div + CKADC_AFTER_DIV, div + CKADC_AFTER_DIV + CKADC_WIDTH))
        dn.append((div + DN_AFTER_DIV, div + DN_AFTER_DIV + t_oc(code)))
    return up, dn, ckadc, codes


def pulses_pwl(pulses, vdd, invert=True):
    """Levels for a source feeding a bench gate, which inverts: high pulses at the gate's output."""
    low, high = (vdd, 0.0) if invert else (0.0, vdd)
    points = [(0.0, high if pulses and pulses[0][0] <= EDGE else low)]
    for rise, fall in pulses:
        if rise > EDGE:
            points += [(rise - EDGE / 2, low), (rise + EDGE / 2, high)]
        points += [(fall - EDGE / 2, high), (fall + EDGE / 2, low)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def code_pwl(codes, bit, vdd):
    """One ICP bit over the plan, inverted for its bench gate."""
    points = []
    level = None
    for time, code in codes:
        value = 0.0 if (code >> bit) & 1 else vdd
        if level is None:
            points.append((0.0, value))
        elif value != level:
            points += [(time - EDGE / 2, level), (time + EDGE / 2, value)]
        level = value
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def deck_text(header, netlist, vdd, start, shift=0.0, plan=PLAN, measured=MEASURED, stop=None, precharge=True,
              max_step=FULL_STEP):
    up, dn, ckadc, codes = schedule(shift, plan, measured)
    if stop is None:
        stop = FIRST_EDGE + len(plan) * T_REF - 0.4e-9  # just past the idle reading
    therm = " ".join(f"Q{i}" for i in range(19))
    lines = ["* bias: k on the UP path and from the DN drop", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{ROOT / "ip" / "atc_adc.sp"}"', *GATE, bias_start.OPTIONS,
             f"Vdd vdd 0 {vdd}", f"Vddbias vddbias 0 {vdd}",
             "* REFERENCE",
             f"Vref refsrc 0 pwl({bias_start.reference_source(vdd, stop)})",
             "Rref refsrc refin 100", "Xrefbuf vdd 0 refin REF atc_refbuf",
             "* ICP CODE"]
    for bit in range(6):
        lines += [f"VICP{bit} icpsrc{bit} 0 pwl({code_pwl(codes, bit, vdd)})",
                  f"RICP{bit} icpsrc{bit} icpin{bit} {{200*rfac}}", f"CICP{bit} icpin{bit} 0 {{0.15f*wfac}}",
                  f"XICP{bit} vdd 0 icpin{bit} ICP{bit} bench_gate"]
    lines += ["* PUMP AND ADC CONTROLS"]
    controls = [("UP", up, 3), ("DN", dn, 3), ("CKADC", ckadc, 12),
                ("PRE", [(0.0, FIRST_EDGE + PRE_RELEASE)] if precharge else [], 3)]  # held from the start
    lines += control_drivers(controls, vdd)
    lines += ["* BLOCKS",
              "Xbias vddbias 0 REF ICP0 ICP1 ICP2 ICP3 ICP4 ICP5 IBP IBN VCASN VCASP VRH VRL VMID atc_bias",
              "Xcp vdd 0 UP DN IBP IBN VCASN VCASP PRE VMID VC atc_cp",
              f"Xadc vdd 0 CKADC VC VRH VRL {therm} atc_adc"]
    lines += [f"Xload{i} vdd 0 Q{i} qload{i} bench_gate" for i in range(19)]
    start = start | {"vddbias": vdd}
    settled = [f"v({name})={value:.6f}" for name, value in start.items()]
    lines += [".ic " + " ".join(settled[k:k + 8]) for k in range(0, len(settled), 8)]
    lines += [".control", f"tran 1p {stop:.6e} 0 {max_step * 1e12:g}p", "set wr_vecnames", "set wr_singlescale",
              "option numdgt=10",
              "wrdata waves.txt v(VC) v(VRH) v(VRL) v(VMID) v(DN) v(UP) v(CKADC) i(Vddbias)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# MEASUREMENT

def read_waves(path):
    rows = Path(path).read_text().split("\n")
    names = [name.lower() for name in rows[0].split()]
    data = np.array([[float(word) for word in row.split()] for row in rows[1:] if row.strip()])
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 10:
        raise ValueError(f"{path}: no table of {len(names)} columns")
    return {name: data[:, k] for k, name in enumerate(names)}


def crossing(time, signal, level, rising, after, before):
    """First crossing of level in the given direction inside (after, before)."""
    inside = np.nonzero((time > after) & (time < before))[0]
    for k in inside[1:]:
        a, b = signal[k - 1], signal[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return time[k - 1] + (level - a) / (b - a) * (time[k] - time[k - 1])
    raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V "
                     f"between {after * 1e9:.3f} and {before * 1e9:.3f} ns")


def value_at(time, signal, when):
    if not time[0] <= when <= time[-1]:
        raise ValueError(f"{when * 1e9:.3f} ns is outside the run")
    return float(np.interp(when, time, signal))


def mean_over(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if time[0] > start or time[-1] < stop or inside.sum() < 2:
        raise ValueError(f"no samples between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def drop_gain(time, vc, dn, vrh, vrl, vdd, window, code):
    """k from one DN pulse: the VC drop in ladder steps over six DCO periods of Nint x fref.

    VC is read before the comparator clock rises and after DN has ended, and the drop is
    scaled from the pulse's width at the pump's DN pin to exactly T_OC.
    """
    start, stop = window
    rise = crossing(time, dn, vdd / 2, True, start, stop)
    fall = crossing(time, dn, vdd / 2, False, rise, stop)
    width = fall - rise
    if not 0.5 * t_oc(code) < width < 1.5 * t_oc(code):
        raise ValueError(f"DN is {width * 1e12:.1f} ps wide, T_OC is {t_oc(code) * 1e12:.1f} ps")
    before = rise - (DN_AFTER_DIV - CKADC_AFTER_DIV) - 30e-12
    after = fall + SETTLE
    leak = (value_at(time, vc, after + 300e-12) - value_at(time, vc, after)) / 300e-12
    drop = value_at(time, vc, before) - value_at(time, vc, after) + leak * (after - before)
    delta = mean_over(time, vrh - vrl, rise, fall) / 5
    if not drop > 0 or not delta > 0:
        raise ValueError(f"no drop on VC ({drop * 1e3:.2f} mV) or no ladder span ({delta * 1e3:.2f} mV)")
    return drop / delta / M_CYCLES * t_oc(code) / width, delta, width


def rise_gain(time, vc, up, vrh, vrl, vdd, window, code):
    """The same gain from the whole UP pulse of the period, for the pump's up/down balance."""
    start, stop = window
    rise = crossing(time, up, vdd / 2, True, start, stop)
    fall = crossing(time, up, vdd / 2, False, rise, stop)
    before = rise - 100e-12
    after = fall + CKADC_AFTER_DIV - 40e-12
    gain = value_at(time, vc, after) - value_at(time, vc, before)
    delta = mean_over(time, vrh - vrl, rise, fall) / 5
    if not gain > 0 or not delta > 0:
        raise ValueError(f"no rise on VC ({gain * 1e3:.2f} mV)")
    return gain / delta / M_CYCLES * t_oc(code) / (fall - rise)


def sample_rise(time, vc, up, ckadc, vdd, window):
    """VC's rise from before UP to the sample, the sample's time and UP's falling edge in one period."""
    start, stop = window
    rise = crossing(time, up, vdd / 2, True, start, stop)
    fall = crossing(time, up, vdd / 2, False, rise, stop)
    clock = crossing(time, ckadc, vdd / 2, True, fall, stop)
    if not 0 < clock - fall < 2 * CKADC_AFTER_DIV:
        raise ValueError(f"the comparator clock rises {(clock - fall) * 1e12:.1f} ps after UP falls")
    sample = clock - SAMPLE_LEAD
    return value_at(time, vc, sample) - value_at(time, vc, rise - 100e-12), sample, fall


def up_gain(base, shifted, delta, code, shift=SHIFT):
    """k on the UP path from two runs of one period: the sample's change over the divider edge's shift.

    base and shifted are sample_rise's readings of the same period in the run as planned and
    in the run with the divider edge moved later by shift. The change is scaled to a shift
    of one DCO period of Nint x fref and read in ladder steps, as k is.
    """
    rise_base, sample_base, fall_base = base
    rise_shifted, sample_shifted, fall_shifted = shifted
    moved = fall_shifted - fall_base
    if not 0.8 * shift < moved < 1.2 * shift:
        raise ValueError(f"UP's falling edge moved {moved * 1e12:.2f} ps, the step is {shift * 1e12:.2f} ps")
    if abs((sample_shifted - sample_base) - moved) > 0.2 * shift:
        raise ValueError("the sample did not move with UP's falling edge")
    if not delta > 0:
        raise ValueError(f"no ladder span ({delta * 1e3:.2f} mV)")
    gain = (rise_shifted - rise_base) / moved * (T_REF / code) / delta
    if not gain > 0:
        raise ValueError(f"the sample fell when the divider edge came later (k = {gain:.4f})")
    return gain


def slope_gain(time, vc, up, vrh, vrl, vdd, window, code, span=(200e-12, 50e-12)):
    """k from VC's slope just before UP falls, which a step of the divider edge would add to the sample.

    One run gives it, so the mismatch bench can use it; the bias bench prints it beside the
    two-run figure for comparison. The slope is a line fitted over span before the edge.
    """
    start, stop = window
    rise = crossing(time, up, vdd / 2, True, start, stop)
    fall = crossing(time, up, vdd / 2, False, rise, stop)
    inside = (time >= fall - span[0]) & (time <= fall - span[1])
    if inside.sum() < 10 or fall - span[0] < rise:
        raise ValueError("too few samples of VC before UP falls")
    rate = np.polyfit(time[inside], vc[inside], 1)[0]
    delta = mean_over(time, vrh - vrl, rise, fall) / 5
    gain = rate * (T_REF / code) / delta
    if not gain > 0 or not delta > 0:
        raise ValueError(f"VC does not rise under UP (k = {gain:.4f})")
    return gain


def supply_power(time, current, vdd, start):
    """Mean power of one supply over a period, and the part above its level in a quiet stretch."""
    total = -mean_over(time, current, start, start + T_REF) * vdd
    quiet = -mean_over(time, current, start + 1.3e-9, start + 1.8e-9) * vdd
    return total, total - quiet


def up_figures(base, shifted, vdd, shift=SHIFT, measured=MEASURED):
    """k on the UP path at each measured code, from the run as planned and the shifted run."""
    for waves in (base, shifted):
        missing = {"time", "v(vc)", "v(up)", "v(ckadc)", "v(vrh)", "v(vrl)"} - set(waves)
        if missing:
            raise ValueError(f"the run wrote no {', '.join(sorted(missing))}")
    found = {}
    for code, period in measured.items():
        window = (FIRST_EDGE + period * T_REF, FIRST_EDGE + (period + 1) * T_REF)
        readings = [sample_rise(waves["time"], waves["v(vc)"], waves["v(up)"], waves["v(ckadc)"], vdd, window)
                    for waves in (base, shifted)]
        fall = readings[0][2]
        delta = mean_over(base["time"], base["v(vrh)"] - base["v(vrl)"], fall - t_oc(code), fall) / 5
        found[f"k_up_{code}"] = up_gain(readings[0], readings[1], delta, code, shift)
    return found


def figures(waves, vdd, idle=True):
    """k from the DN drop and the UP pulse at each measured code, and with idle the bias
    block's levels and power in the idle period."""
    time = waves["time"]
    vc, dn, up = waves["v(vc)"], waves["v(dn)"], waves["v(up)"]
    vrh, vrl = waves["v(vrh)"], waves["v(vrl)"]
    found = {}
    for code, period in MEASURED.items():
        window = (FIRST_EDGE + period * T_REF, FIRST_EDGE + (period + 1) * T_REF)
        k, delta, width = drop_gain(time, vc, dn, vrh, vrl, vdd, window, code)
        k_rise = rise_gain(time, vc, up, vrh, vrl, vdd, window, code)
        suffix = "" if code == MAIN_CODE else str(code)
        found[f"k{suffix}"] = k
        found[f"k_rise{suffix}"] = k_rise
        found[f"k_slope_{code}"] = slope_gain(time, vc, up, vrh, vrl, vdd, window, code)
        if code == MAIN_CODE:
            found["delta_mv"] = delta * 1e3
            found["dn_width_ps"] = width * 1e12
            found["updown_mismatch_pct"] = (k_rise / k - 1) * 100
    if not idle:
        return found
    idle = FIRST_EDGE + IDLE * T_REF
    found["vmid_v"] = mean_over(time, waves["v(vmid)"], idle - 0.5e-9, idle + 3.5e-9)
    found["vrh_v"] = mean_over(time, vrh, idle - 0.5e-9, idle + 3.5e-9)
    found["vrl_v"] = mean_over(time, vrl, idle - 0.5e-9, idle + 3.5e-9)
    total, clock = supply_power(time, waves["i(vddbias)"], vdd, idle - 0.5e-9)
    found["bias_power_uw"] = total * 1e6
    found["bias_clock_power_uw"] = clock * 1e6
    return found


def run_deck(workdir, name, text, stop=None):
    """One ngspice run of a deck in the work folder, writing its waves to name.txt.

    A run that Newton stopped raises ValueError, so that it can go again at a smaller
    step, and so does one whose table ends more than a picosecond short of stop: ngspice
    can end a transient early and still exit 0."""
    deck = workdir / f"{name}.sp"
    deck.write_text(text.replace("wrdata waves.txt", f"wrdata {name}.txt"))
    log = workdir / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=out, stderr=subprocess.STDOUT,
                              timeout=25 * 60)
    text = log.read_text(errors="replace")
    if "aborted" in text or "Timestep too small" in text:
        raise ValueError(f"{name} stopped with 'timestep too small'; see {log}")
    if done.returncode != 0:
        raise SystemExit(f"bias bench: ngspice failed (exit {done.returncode}); see {log}")
    waves = read_waves(workdir / f"{name}.txt")
    if stop is not None and waves["time"][-1] < stop - 1e-12:
        raise ValueError(f"{name} stopped at {waves['time'][-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns; see {log}")
    return waves


def run_pair(workdir, header, netlist, vdd, start, stop, steps):
    """The run as planned and the shifted run side by side, both at the first step of steps
    that carries both to their ends."""
    for max_step in steps:
        decks = [("bias", deck_text(header, netlist, vdd, start, stop=stop[0], max_step=max_step), stop[0]),
                 ("bias_shifted", deck_text(header, netlist, vdd, start, SHIFT, stop=stop[1], max_step=max_step),
                  stop[1])]
        try:
            with ThreadPoolExecutor(len(decks)) as pool:
                base, shifted = pool.map(lambda job: run_deck(workdir, *job), decks)
            return base, shifted, max_step
        except ValueError as error:
            print(f"# {error}; running both again with a smaller step", flush=True)
    raise SystemExit(f"bias bench: no run reached its end at steps of {', '.join(f'{s * 1e12:g} ps' for s in steps)}")


def run_stops(full):
    """Stop times of the run as planned and of the shifted run, and the steps to try.

    The shifted run stops after the last sample it is read for, and the run as planned
    after the last DN drop, or after the idle period in the full sweep."""
    last_period = FIRST_EDGE + max(MEASURED.values()) * T_REF
    last_sample, last_drop = last_period + 2e-9, last_period + 3e-9
    if full:
        return (FIRST_EDGE + len(PLAN) * T_REF - 0.4e-9, last_sample), (FULL_STEP,)
    return (last_drop, last_sample), MAX_STEPS


def row_cases(measured=MEASURED):
    """The case of the plan that sets each row, as printed beside the figures."""
    cases = {"k_fdc": f"ICP {MAIN_CODE}, DN drop in period {measured[MAIN_CODE]}"}
    for code, period in sorted(measured.items()):
        cases[f"k_up_{code}"] = f"ICP {code}, divider edge {SHIFT * 1e12:g} ps later in period {period}"
    return cases


def main(argv=None):
    parser = argparse.ArgumentParser(description="FDC gain k of atc_bias and atc_cp")
    parser.add_argument("--full", action="store_true",
                        help="the full sweep: the idle period's levels and power too, at the 2 ps step")
    args = parser.parse_args(sys.argv[1:] + os.environ.get(ARGS_VARIABLE, "").split() if argv is None else argv)
    header, netlist, workdir = Path(env("SIGNOFF_HEADER")), Path(env("SIGNOFF_NETLIST")), Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    start = bias_start.settle(header, netlist, workdir, vdd, PLAN[0][0], ladder="xadc")

    stop, steps = run_stops(args.full)
    base, shifted, max_step = run_pair(workdir, header, netlist, vdd, start, stop, steps)
    try:
        found = figures(base, vdd, idle=args.full)
        found |= up_figures(base, shifted, vdd)
    except ValueError as error:
        raise SystemExit(f"bias bench: {error}") from None
    found["max_step_ps"] = max_step * 1e12
    for row, case in row_cases().items():
        print(f"# row {row}: {case}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    signoff_env.print_cpu_minutes()


if __name__ == "__main__":
    main()
