import importlib.util
import pathlib
import shutil

import pytest

from pixelmeas import table

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("post_stability", ROOT / "benches" / "post_stability.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

# two-pole loops written by Tian's two injections, margins solved exactly
MARGINS = {
    "csa": (85.15, 1.9919),
    "csa_boost": (67.15, 9.1255),
    "shaper": (30.63, 0.50775),
    "shaper_boost": (77.32, 3.8772),
    "blr": (88.92, 0.00099953),
}


def figures(text):
    found = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def test_every_loop_gets_its_own_margin(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "stability"))
    post.main([])
    found = figures(capsys.readouterr().out)
    assert len(found) == 2 * len(MARGINS)
    for name, (margin, unity_mhz) in MARGINS.items():
        assert found[f"{name}_pm_deg"] == pytest.approx(margin, abs=1.0)
        assert found[f"{name}_unity_mhz"] == pytest.approx(unity_mhz, rel=0.02)


def test_a_dc_solution_away_from_the_wake_stops_the_bench(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "stability_drifted"))
    with pytest.raises(SystemExit, match="shaped"):
        post.main([])
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("missing", ["loop_blr_in_i.txt", "op.txt", "wake.txt"])
def test_a_missing_table_fails(tmp_path, monkeypatch, missing):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "stability", folder)
    (folder / missing).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(table.TableError):
        post.main([])


def test_a_loop_that_never_reaches_unity_fails(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "stability", folder)
    for kind in "vi":
        path = folder / f"loop_sumg_{kind}.txt"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:3]) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(SystemExit, match="sumg"):
        post.main([])


def test_nodesets_go_into_a_copy_of_the_deck(tmp_path, monkeypatch):
    shutil.copy(CASES / "stability" / "bench.sp", tmp_path)
    shutil.copy(CASES / "stability" / "wake.txt", tmp_path)
    monkeypatch.chdir(tmp_path)
    post.main(["nodesets", "wake.txt", "ac.cir", "xpixel.xblr.qa"])
    lines = (tmp_path / "ac.cir").read_text().splitlines()
    cards = [line for line in lines if line.startswith(".nodeset")]
    assert len(cards) == 13
    assert ".nodeset v(shaped)=0.6499" in cards
    assert not any("qa" in card or "#" in card for card in cards)
    assert lines[-1] == ".end" and lines[-2].startswith(".nodeset")
    assert (tmp_path / "bench.sp").read_text().count(".nodeset") == 0


def test_nodesets_need_the_one_deck(tmp_path, monkeypatch):
    shutil.copy(CASES / "stability" / "wake.txt", tmp_path)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit):
        post.main(["nodesets", "wake.txt", "ac.cir"])
    (tmp_path / "a.sp").write_text(".end\n")
    (tmp_path / "b.sp").write_text(".end\n")
    with pytest.raises(SystemExit):
        post.main(["nodesets", "wake.txt", "ac.cir"])
    (tmp_path / "b.sp").unlink()
    with pytest.raises(ValueError):
        post.main(["nodesets", "wake.txt", "ac.cir", "xpixel.xblr.qb"])
    assert not (tmp_path / "ac.cir").exists()
