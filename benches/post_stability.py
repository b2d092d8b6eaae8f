"""Phase margins of every feedback loop from the double-injection runs of the stability bench."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "measure"))
from pixelmeas import loop, table  # noqa: E402

LOOPS = {
    "csa": "gate",
    "csa_boost": "csa_xg",
    "shaper": "sumg",
    "shaper_boost": "sh_yg",
    "blr": "blr_in",
}

# the dc solution against the wake's last point, in volts
HELD = {
    "shaped": 2e-3,
    "in": 2e-3,
    "xpixel.csa_out": 2e-3,
    "xpixel.out": 2e-3,
    "sum": 2e-3,
    "xpixel.xblr.vint": 5e-3,
    "xpixel.xblr.oa": 5e-3,
    "xpixel.vbn": 1e-3,
    "xpixel.vbp": 1e-3,
    "xpixel.vrf": 5e-3,
    "xpixel.xblr.hn": 20e-3,
    "hit_l": 20e-3,
    "hit_h": 20e-3,
}


def last_point(path):
    columns = table.read(path, needed=["time"])
    return {name: values[-1] for name, values in columns.items()}


def write_nodesets(state, copy, skip):
    decks = sorted(pathlib.Path(".").glob("*.sp"))
    if len(decks) != 1:
        raise SystemExit(f"post_stability: expected the one deck of this folder, found {len(decks)}")
    point = last_point(state)
    names = list(point)
    cards = loop.nodesets(names, [point[name] for name in names], skip)
    pathlib.Path(copy).write_text(loop.before_end(decks[0].read_text(), cards))


def check_operating_point(folder):
    wake = last_point(folder / "wake.txt")
    found = {name[2:-1] if name.startswith("v(") else name: value
             for name, value in loop.read_point(folder / "op.txt").items()}
    away = loop.drift(wake, found, HELD)
    if away:
        listed = ", ".join(f"{name} {difference * 1e3:+.2f} mV" for name, difference in away)
        raise SystemExit(f"post_stability: the dc solution left the wake's operating point: {listed}")


def margin(folder, load):
    runs = [table.read(folder / f"loop_{load}_{kind}.txt", needed=["vr", "vi", "ir", "ii"]) for kind in "vi"]
    if runs[0]["frequency"] != runs[1]["frequency"]:
        raise table.TableError(f"{load}: the two injections have different frequencies")
    gain = []
    for k in range(len(runs[0]["frequency"])):
        v1 = complex(runs[0]["vr"][k], runs[0]["vi"][k])
        i1 = complex(runs[0]["ir"][k], runs[0]["ii"][k])
        v2 = complex(runs[1]["vr"][k], runs[1]["vi"][k])
        i2 = complex(runs[1]["ir"][k], runs[1]["ii"][k])
        gain.append(loop.tian((v1, i1), (v2, i2)))
    found = loop.phase_margin(runs[0]["frequency"], gain)
    if found is None:
        raise SystemExit(f"post_stability: the {load} loop gain never crosses unity from above")
    return found


def main(argv):
    if argv[:1] == ["nodesets"]:
        if len(argv) < 3:
            raise SystemExit("usage: post_stability.py nodesets STATE COPY [SKIPPED_NODE ...]")
        write_nodesets(argv[1], argv[2], argv[3:])
        return
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    check_operating_point(folder)
    for name, load in LOOPS.items():
        pm, crossing = margin(folder, load)
        print(f"{name}_pm_deg = {pm:.2f}")
        print(f"{name}_unity_mhz = {crossing / 1e6:.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])
