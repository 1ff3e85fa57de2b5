#!/usr/bin/env python3
"""Pump current of atc_cp over the VC trajectory, with atc_bias at ICP = 20 and atc_adc on VC.

VC is held at levels over 0.14-0.50 V through 100 ohm, one level a reference period. In
each period the comparators are clocked once, then UP and DN each run for 1 ns, and the
charge that each pulse puts through the holding source is the pump's. The sign-off bench
holds the trajectory's ends and its middle, where the error is set; the full sweep
(--full) holds all seven levels.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import bias, bias_start, signoff_env  # noqa: E402

T_REF = bias_start.T_REF
FIRST_EDGE = bias_start.FIRST_EDGE
CODE = 20
LEVELS = [0.14, 0.20, 0.26, 0.32, 0.38, 0.44, 0.50]
MIDDLE = 3  # 0.32 V, the reference level of the error
# Both paths' currents are monotonic in VC at every corner (full sweeps in
# doc/notes/block-bench-budget.md), so the error is set at an end of the trajectory.
ROW_LEVELS = (LEVELS[0], LEVELS[MIDDLE], LEVELS[-1])
FULL_STEP = 2e-12
MAX_STEPS = bias.MAX_STEPS  # the next step where a run stops, as in the bias bench
ARGS_VARIABLE = "CP_ARGS"

# TIMING FROM EACH REFERENCE EDGE
LEVEL_STEP = -0.95e-9
CKADC_START = -0.8e-9
CKADC_WIDTH = 170e-12
BASE = (-0.35e-9, -0.05e-9)  # VC settled and the pump off: the holding source's own current
UP_PULSE = (0.05e-9, 1.05e-9)
DN_PULSE = (1.40e-9, 2.40e-9)
UP_WINDOW = (-0.05e-9, 1.30e-9)
DN_WINDOW = (1.30e-9, 2.95e-9)
HOLD_RESISTANCE = 100


def periods(levels=LEVELS):
    """Reference edges that carry a level; the first period lets the pump leave PRE."""
    return [FIRST_EDGE + (index + 1) * T_REF for index in range(len(levels))]


def stop_time(levels=LEVELS):
    return periods(levels)[-1] + 3.2e-9


def level_pwl(edges, levels=LEVELS):
    points = [(0.0, 0.32)]
    for edge, level in zip(edges, levels):
        start = edge + LEVEL_STEP
        points += [(start, points[-1][1]), (start + 0.1e-9, level)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def deck_text(header, netlist, vdd, start, levels=LEVELS, max_step=FULL_STEP):
    edges = periods(levels)
    stop = stop_time(levels)
    therm = " ".join(f"Q{i}" for i in range(19))
    lines = ["* cp: pump current over the VC trajectory", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{ROOT / "ip" / "atc_adc.sp"}"', *bias.GATE, bias_start.OPTIONS,
             f"Vdd vdd 0 {vdd}",
             "* REFERENCE",
             f"Vref refsrc 0 pwl({bias_start.reference_source(vdd, stop)})",
             "Rref refsrc refin 100", "Xrefbuf vdd 0 refin REF atc_refbuf",
             "* ICP CODE AND PRE"]
    for bit in range(6):
        level = 0 if (CODE >> bit) & 1 else vdd
        lines += [f"VICP{bit} icpsrc{bit} 0 {level}", f"RICP{bit} icpsrc{bit} icpin{bit} {{200*rfac}}",
                  f"CICP{bit} icpin{bit} 0 {{0.15f*wfac}}", f"XICP{bit} vdd 0 icpin{bit} ICP{bit} bench_gate"]
    lines += [f"VPRE presrc 0 {vdd}", "RPRE presrc prein {200*rfac}", "CPRE prein 0 {0.15f*wfac}",
              "XPRE vdd 0 prein PRE bench_gate"]
    lines += ["* PUMP AND ADC CONTROLS"]
    controls = [("UP", [(e + UP_PULSE[0], e + UP_PULSE[1]) for e in edges], 3),
                ("DN", [(e + DN_PULSE[0], e + DN_PULSE[1]) for e in edges], 3),
                ("CKADC", [(e + CKADC_START, e + CKADC_START + CKADC_WIDTH) for e in edges], 12)]
    lines += bias.control_drivers(controls, vdd)
    lines += ["* BLOCKS",
              "Xbias vdd 0 REF ICP0 ICP1 ICP2 ICP3 ICP4 ICP5 IBP IBN VCASN VCASP VRH VRL VMID atc_bias",
              "Xcp vdd 0 UP DN IBP IBN VCASN VCASP PRE VMID VC atc_cp",
              f"Xadc vdd 0 CKADC VC VRH VRL {therm} atc_adc"]
    lines += [f"Xload{i} vdd 0 Q{i} qload{i} bench_gate" for i in range(19)]
    lines += ["* VC HOLD", f"Vset vset 0 pwl({level_pwl(edges, levels)})", f"Rset vset VC {HOLD_RESISTANCE}"]
    settled = [f"v({name})={value:.6f}" for name, value in start.items() if name not in ("vc", "pre")]
    lines += [".ic " + " ".join(settled[k:k + 8]) for k in range(0, len(settled), 8)]
    lines += [".ic v(VC)=0.32"]
    lines += [".control", f"tran 1p {stop:.6e} 0 {max_step * 1e12:g}p", "set wr_vecnames", "set wr_singlescale",
              "option numdgt=10", "wrdata waves.txt v(VC) v(UP) v(DN) i(Vset)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# MEASUREMENT

def pulse_currents(time, current, up, dn, vdd, edge):
    """UP and DN currents at one level from the charge through the holding source.

    The holding source's own current in the quiet stretch before UP is taken off both
    windows. Current into VC is positive for UP.
    """
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))

    def q(when):
        return bias.value_at(time, charge, edge + when)

    base = (q(BASE[1]) - q(BASE[0])) / (BASE[1] - BASE[0])
    up_rise = bias.crossing(time, up, vdd / 2, True, edge + UP_WINDOW[0], edge + UP_WINDOW[1])
    up_fall = bias.crossing(time, up, vdd / 2, False, up_rise, edge + UP_WINDOW[1])
    dn_rise = bias.crossing(time, dn, vdd / 2, True, edge + DN_WINDOW[0], edge + DN_WINDOW[1])
    dn_fall = bias.crossing(time, dn, vdd / 2, False, dn_rise, edge + DN_WINDOW[1])
    up_charge = (q(UP_WINDOW[1]) - q(UP_WINDOW[0])) - base * (UP_WINDOW[1] - UP_WINDOW[0])
    dn_charge = (q(DN_WINDOW[1]) - q(DN_WINDOW[0])) - base * (DN_WINDOW[1] - DN_WINDOW[0])
    # ngspice's source current flows into its + terminal, so charge pushed into VC is positive
    return up_charge / (up_fall - up_rise), -dn_charge / (dn_fall - dn_rise)


def worst_error(currents, middle):
    """Largest deviation from the middle level's current, in percent."""
    reference = currents[middle]
    if not reference > 0 or any(not value > 0 for value in currents):
        raise ValueError(f"a pump current is not positive: {currents}")
    return max(abs(value / reference - 1) for value in currents) * 100


def worst_case(currents, levels, middle):
    """The level whose current sets worst_error, and its error in percent with its sign."""
    reference = currents[middle]
    index = max(range(len(currents)), key=lambda k: abs(currents[k] / reference - 1))
    return levels[index], (currents[index] / reference - 1) * 100


def figures(waves, vdd, levels=LEVELS):
    """Both paths' currents at each level held, and their worst error against 0.32 V."""
    if LEVELS[MIDDLE] not in levels:
        raise ValueError(f"the levels {levels} lack the reference level {LEVELS[MIDDLE]} V")
    middle = list(levels).index(LEVELS[MIDDLE])
    time = waves["time"]
    vc = waves["v(vc)"]
    ups, downs = [], []
    for edge, level in zip(periods(levels), levels):
        held = bias.value_at(time, vc, edge + BASE[1])
        if abs(held - level) > 5e-3:
            raise ValueError(f"VC is {held:.4f} V where {level} V is held")
        up, down = pulse_currents(time, waves["i(vset)"], waves["v(up)"], waves["v(dn)"], vdd, edge)
        ups.append(up)
        downs.append(down)
    found = {f"icp_up_ua_{round(level * 100):03d}": up * 1e6 for level, up in zip(levels, ups)}
    found |= {f"icp_dn_ua_{round(level * 100):03d}": down * 1e6 for level, down in zip(levels, downs)}
    found["icp_up_ua"] = ups[middle] * 1e6
    found["icp_dn_ua"] = downs[middle] * 1e6
    found["icp_err_up_pct"] = worst_error(ups, middle)
    found["icp_err_dn_pct"] = worst_error(downs, middle)
    found["icp_err_pct"] = max(found["icp_err_up_pct"], found["icp_err_dn_pct"])
    found["mismatch_pct"] = (ups[middle] / downs[middle] - 1) * 100
    return found


def row_case(waves_found, levels=LEVELS):
    """The path and level that set icp_err_pct, from figures' currents."""
    middle = list(levels).index(LEVELS[MIDDLE])
    cases = []
    for path in ("up", "dn"):
        currents = [waves_found[f"icp_{path}_ua_{round(level * 100):03d}"] for level in levels]
        level, error = worst_case(currents, levels, middle)
        cases.append((abs(error), path, level, error))
    _size, path, level, error = max(cases)
    return path, level, error


def run_deck(workdir, text, stop):
    """The deck's waves, or ValueError when Newton stopped the run or its table ends short
    of stop, so that it can go again at a smaller step."""
    deck = workdir / "cp.sp"
    deck.write_text(text)
    log = workdir / "cp.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=out, stderr=subprocess.STDOUT,
                              timeout=25 * 60)
    text = log.read_text(errors="replace")
    if "aborted" in text or "Timestep too small" in text:
        raise ValueError(f"the run stopped with 'timestep too small'; see {log}")
    if done.returncode != 0:
        raise SystemExit(f"cp bench: ngspice failed (exit {done.returncode}); see {log}")
    waves = bias.read_waves(workdir / "waves.txt")
    if waves["time"][-1] < stop - 1e-12:
        raise ValueError(f"the run stopped at {waves['time'][-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns; see {log}")
    return waves


def main(argv=None):
    parser = argparse.ArgumentParser(description="pump current of atc_cp over the VC trajectory")
    parser.add_argument("--full", action="store_true", help="all seven levels at the 2 ps step")
    args = parser.parse_args(sys.argv[1:] + os.environ.get(ARGS_VARIABLE, "").split() if argv is None else argv)
    levels, steps = (LEVELS, (FULL_STEP,)) if args.full else (ROW_LEVELS, MAX_STEPS)
    header, netlist = Path(bias.env("SIGNOFF_HEADER")), Path(bias.env("SIGNOFF_NETLIST"))
    workdir, vdd = Path(bias.env("SIGNOFF_DIR")), float(bias.env("SIGNOFF_VDD"))
    start = bias_start.settle(header, netlist, workdir, vdd, CODE, ladder="xadc")
    for max_step in steps:
        try:
            waves = run_deck(workdir, deck_text(header, netlist, vdd, start, levels, max_step), stop_time(levels))
            break
        except ValueError as error:
            print(f"# {error}; running again with a smaller step", flush=True)
    else:
        raise SystemExit("cp bench: no run reached its end")
    try:
        found = figures(waves, vdd, levels)
        path, level, error = row_case(found, levels)
    except ValueError as error:
        raise SystemExit(f"cp bench: {error}") from None
    print(f"# row cp_err: {path.upper()} at VC = {level:.2f} V, {error:+.2f} % against {LEVELS[MIDDLE]:.2f} V")
    found["icp_err_vc_v"] = level
    found["max_step_ps"] = max_step * 1e12
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    signoff_env.print_cpu_minutes()


if __name__ == "__main__":
    main()
