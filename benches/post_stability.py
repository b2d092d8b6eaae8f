"""Phase margins of every feedback loop from the double-injection runs of the stability bench."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "measure"))
from pixelmeas import loop, table  # noqa: E402

LOOPS = {
    "csa_pm_deg": ("0", "gate"),
    "csa_boost_pm_deg": ("0", "csa_xg"),
    "shaper_pm_deg": ("0", "sumg"),
    "shaper_boost_pm_deg": ("0", "sh_yg"),
    "blr_slow_pm_deg": ("0", "blr_in"),
    "preset_pm_deg": ("1", "blr_in"),
}


def margin(folder, mode, load):
    runs = []
    for kind in ("v", "i"):
        columns = table.read(folder / f"loop_{mode}_{load}_{kind}.txt", needed=["vr", "vi", "ir", "ii"])
        runs.append(columns)
    if runs[0]["frequency"] != runs[1]["frequency"]:
        raise table.TableError(f"{mode} {load}: the two injections have different frequencies")
    gain = []
    for k in range(len(runs[0]["frequency"])):
        v1 = complex(runs[0]["vr"][k], runs[0]["vi"][k])
        i1 = complex(runs[0]["ir"][k], runs[0]["ii"][k])
        v2 = complex(runs[1]["vr"][k], runs[1]["vi"][k])
        i2 = complex(runs[1]["ir"][k], runs[1]["ii"][k])
        gain.append(loop.tian((v1, i1), (v2, i2)))
    found = loop.phase_margin(runs[0]["frequency"], gain)
    if found is None:
        raise SystemExit(f"post_stability: {mode} {load} loop gain never crosses unity from above")
    return found


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    margins = {}
    for name, (mode, load) in LOOPS.items():
        pm, crossing = margin(folder, mode, load)
        margins[name] = pm
        print(f"{name} = {pm:.2f}")
        print(f"{name.replace('pm_deg', 'unity_khz')} = {crossing / 1e3:.3f}")
    worst = min(margins["blr_slow_pm_deg"], margins["preset_pm_deg"])
    print(f"blr_pm_deg = {worst:.2f}")


if __name__ == "__main__":
    main()
