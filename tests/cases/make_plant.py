"""Writes the logic bench's plant parameters from the dco and model benches' printed figures.

    python3 tests/cases/make_plant.py [DCO_LOG MODEL_LOG] > tests/cases/plant_tt.json

The logs default to the runs of `signoff sim signoff/pll.toml dco --corner tt` and
`signoff sim signoff/pll.toml model --corner tt` in build/.
"""
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CORNER = "tt"
DEFAULT_LOGS = (ROOT / f"build/signoff/pll.sim.dco/spec/dco/{CORNER}/command.log",
                ROOT / f"build/signoff/pll.sim.model/spec/model/{CORNER}/command.log")
BANDS = 64
PV_SETTINGS = 4
TAPS = 19
PUMP_LEVELS = (14, 20, 26, 32, 38, 44, 50)  # VC in hundredths of a volt, as the cp bench steps it


def figures(text):
    return {name: float(value) for name, value in
            re.findall(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+|nan|inf)\s*$", text, re.M)}


def need(found, name, source):
    if name not in found:
        raise SystemExit(f"make_plant: {source} printed no {name}")
    return found[name]


def band_ends(text):
    """Each band's frequency at fine code 0 and 64 from the dco bench's band lines, Hz."""
    ends = {int(band): (float(high) * 1e9, float(low) * 1e9) for band, high, low in
            re.findall(r"^# band\s+(\d+): ([0-9.]+) to ([0-9.]+) GHz", text, re.M)}
    if sorted(ends) != list(range(BANDS)):
        raise SystemExit(f"make_plant: the dco log holds {len(ends)} of {BANDS} bands")
    return [ends[band][0] for band in range(BANDS)], [ends[band][1] for band in range(BANDS)]


def plant(dco_text, model_text, dco_name, model_name):
    dco = figures(dco_text)
    model = figures(model_text)
    fast, slow = band_ends(dco_text)
    pv = int(need(dco, "pv", dco_name))
    if int(need(model, "dco_pv", model_name)) != pv:
        raise SystemExit("make_plant: the dco and model runs chose different PV settings")
    delta = need(model, "delta_mv", model_name) * 1e-3
    return {
        "generated": (f"by tests/cases/make_plant.py from `signoff sim signoff/pll.toml dco --corner {CORNER}` "
                      f"and `signoff sim signoff/pll.toml model --corner {CORNER}`; transistor schematic "
                      "(ASAP7 BSIM-CMG, ideal passives, estimated wire loads); do not edit"),
        "corner": CORNER,
        "dco": {
            "pv": pv,
            "band_fine0_hz": fast,
            "band_fine64_hz": slow,
            "pv_band4_hz": [need(dco, f"pv{s}_band4_ghz", dco_name) * 1e9 for s in range(PV_SETTINGS)],
            "pv_band59_hz": [need(dco, f"pv{s}_band59_ghz", dco_name) * 1e9 for s in range(PV_SETTINGS)],
            "drift_pct": need(dco, "drift_pct", dco_name),
            "fine_step_6ghz_hz": need(dco, "fine_step_mhz", dco_name) * 1e6,
        },
        "model": {
            "kdco_hz": {f"{g}e9": need(model, f"kdco_{g}ghz_mhz", model_name) * 1e6 for g in (4, 5, 6)},
            "band_step_codes": {f"{g}e9": need(model, f"band_step_{g}ghz_codes", model_name) for g in (4, 5, 6)},
        },
        "pump": {
            "vc_v": [level / 100 for level in PUMP_LEVELS],
            "up_a": [need(model, f"pump_up_ua_{level:03d}", model_name) * 1e-6 for level in PUMP_LEVELS],
            "down_a": [need(model, f"pump_dn_ua_{level:03d}", model_name) * 1e-6 for level in PUMP_LEVELS],
            "c_int_f": need(model, "c_int_ff", model_name) * 1e-15,
            "delta_v": delta,
            "v_low_v": need(model, "vrl_v", model_name),
            "k_of_nint": {str(n): need(model, f"k_nint{n}", model_name) for n in (16, 20, 24)},
        },
        "offsets_v": [need(model, f"offset_mv_tap{tap:02d}", model_name) * 1e-3 for tap in range(TAPS)],
        "div_delay_s": divider_delays(model, model_name),
    }


def divider_delays(model, source):
    """The divider's delay at every modulus the model bench measured, s."""
    delays = {name[len("div_delay_d"):-len("_ps")]: value * 1e-12 for name, value in model.items()
              if name.startswith("div_delay_d") and name.endswith("_ps")}
    if not delays:
        raise SystemExit(f"make_plant: {source} printed no divider delay")
    return delays


def main(argv):
    if len(argv) not in (0, 2):
        raise SystemExit("usage: make_plant.py [DCO_LOG MODEL_LOG]")
    paths = [Path(a) for a in argv] if argv else list(DEFAULT_LOGS)
    for path in paths:
        if not path.is_file():
            raise SystemExit(f"make_plant: no log {path}")
    result = plant(paths[0].read_text(), paths[1].read_text(), paths[0].name, paths[1].name)
    json.dump(result, sys.stdout, indent=1)
    sys.stdout.write("\n")


if __name__ == "__main__":
    main(sys.argv[1:])
