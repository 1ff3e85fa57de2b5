"""Writes the logic bench's plant at one corner from the dco and model benches' printed figures.

    python3 tests/cases/make_plant.py CORNER [DCO_LOG MODEL_LOG]

CORNER is ss, tt or ff, and the plant goes to tests/cases/plant_CORNER.json. The logs
default to the dco bench's full sweep, `make dco-sweep SWEEP_CORNERS=CORNER`, which runs
every band 0 to 63 (the sign-off run sweeps bands 4 to 59 only), and to
`signoff sim signoff/pll.toml model --corner CORNER`, both in build/. The plant names the commit
of the clean tree that holds the logs, and the generator refuses logs outside one.
"""
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
CORNERS = ("ss", "tt", "ff")
BANDS = 64
PV_SETTINGS = 4
TAPS = 19
PUMP_LEVELS = (14, 20, 26, 32, 38, 44, 50)  # VC in hundredths of a volt, as the cp bench steps it
TOP_POINT_HZ = 6e9  # the model bench takes the ring's noise at its top point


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


def default_logs(corner):
    return (ROOT / f"build/sweeps/dco-{corner}/spec/dco/{corner}/command.log",
            ROOT / f"build/signoff/pll.sim.model/spec/model/{corner}/command.log")


def check_corner(path, corner):
    """The signoff run leaves its corner's header beside the log; its first line names the corner."""
    header = path.parent / "header.spice"
    if header.is_file():
        first = header.read_text().splitlines()[:1]
        if first != [f"* {corner}"]:
            raise SystemExit(f"make_plant: {path} comes from a run at {first[0][2:] if first else 'no corner'}, "
                             f"not {corner}")


def tree_commit(path):
    """Commit of the clean git tree holding a log: the runs were made on it."""
    def git(*args):
        result = subprocess.run(["git", "-C", str(Path(path).parent), *args], capture_output=True, text=True)
        if result.returncode != 0:
            raise SystemExit(f"make_plant: {path} is not in a git tree: {result.stderr.strip()}")
        return result.stdout.strip()

    commit = git("rev-parse", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no"):
        raise SystemExit(f"make_plant: the tree holding {path} has uncommitted changes")
    return commit


def plant(dco_text, model_text, dco_name, model_name, corner, commit="unknown"):
    if corner not in CORNERS:
        raise SystemExit(f"make_plant: corner {corner} is not one of {', '.join(CORNERS)}")
    dco = figures(dco_text)
    model = figures(model_text)
    fast, slow = band_ends(dco_text)
    pv = int(need(dco, "pv", dco_name))
    if int(need(model, "dco_pv", model_name)) != pv:
        raise SystemExit("make_plant: the dco and model runs chose different PV settings")
    delta = need(model, "delta_mv", model_name) * 1e-3
    return {
        "generated": (f"by tests/cases/make_plant.py {corner} from `make dco-sweep SWEEP_CORNERS={corner}` "
                      f"and `signoff sim signoff/pll.toml model --corner {corner}` on commit {commit}; transistor schematic "
                      "(ASAP7 BSIM-CMG, ideal passives, estimated wire loads); noise figures are the model "
                      "bench's estimates from simulated sensitivities and device noise; do not edit"),
        "corner": corner,
        "commit": commit,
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
        "noise": {
            "dco_pn_1mhz_dbc": need(model, "dco_pn_1mhz_dbc", model_name),
            "dco_pn_at_hz": TOP_POINT_HZ,
            "comparator_rms_v": need(model, "comp_noise_uv", model_name) * 1e-6,
            "charge_rms_v": need(model, "pump_noise_rms_lsb", model_name) * delta,
        },
    }


def divider_delays(model, source):
    """The divider's delay at every modulus the model bench measured, s."""
    delays = {name[len("div_delay_d"):-len("_ps")]: value * 1e-12 for name, value in model.items()
              if name.startswith("div_delay_d") and name.endswith("_ps")}
    if not delays:
        raise SystemExit(f"make_plant: {source} printed no divider delay")
    return delays


def main(argv, out_dir=HERE):
    if len(argv) not in (1, 3):
        raise SystemExit("usage: make_plant.py CORNER [DCO_LOG MODEL_LOG]")
    corner = argv[0]
    if corner not in CORNERS:
        raise SystemExit(f"make_plant: corner {corner} is not one of {', '.join(CORNERS)}")
    paths = [Path(a) for a in argv[1:]] if len(argv) == 3 else list(default_logs(corner))
    for path in paths:
        if not path.is_file():
            raise SystemExit(f"make_plant: no log {path}")
        check_corner(path, corner)
    commits = {tree_commit(path) for path in paths}
    if len(commits) != 1:
        raise SystemExit("make_plant: the dco and model logs come from different commits")
    result = plant(paths[0].read_text(), paths[1].read_text(), str(paths[0]), str(paths[1]), corner,
                   commits.pop())
    out = Path(out_dir) / f"plant_{corner}.json"
    out.write_text(json.dumps(result, indent=1) + "\n")
    return out


if __name__ == "__main__":
    print(f"make_plant: wrote {main(sys.argv[1:])}")
