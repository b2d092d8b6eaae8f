"""Model bench: the channel model's ENC from block runs at this corner, against the transistors' ENC."""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
from pixelmeas import table  # noqa: E402
import post_noise  # noqa: E402
from pixelmodel import channel, extract, spectrum  # noqa: E402

LINES_TO_CSA = extract.LINES_TO_CSA
LINES_TO_SHAPER = ("vbp",)
RF_SWEEP = 0.6
SHAPER_AC = (("inband", 316e3), ("1mhz", 1e6))


class BenchError(RuntimeError):
    pass


def read(name):
    return (ROOT / name).read_text().replace("$ROOT", str(ROOT))


def ngspice(folder, deck):
    """Run one deck in batch mode in its own folder; any error voids the run."""
    environment = dict(os.environ, ROOT=str(ROOT))
    environment.setdefault("OMP_NUM_THREADS", "1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, env=environment)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        shown = errors[0] if errors else f"exit {result.returncode}"
        raise BenchError(f"{folder.name}: {shown} (see {folder / 'ngspice.log'})")


def stage(folder, name, text):
    path = folder / name
    path.mkdir(parents=True, exist_ok=True)
    for old in path.glob("*.sp"):
        old.unlink()
    deck = path / f"{name}.sp"
    deck.write_text(text)
    return path, deck


def channel_deck(title, header, netlist):
    return "\n".join([f"model: {title}", f".include {header}", f".include {netlist}", read("benches/noise.inc"), ".end", ""])


def without_control(deck):
    """The netlist of a deck, without its control block and its .end."""
    deck = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", deck)
    return re.sub(r"(?im)^\.end\s*$", "", deck)


def lines_control(hold):
    analyses = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"alter vhold dc = {hold!r}",
        "optran 1 0 0 0 1e-6 0",
        "op",
        "if $sim_status <> 0",
        "  echo \"Error: model: no operating point from the wake's nodesets\"",
        "  quit 1",
        "end",
    ]
    for line in LINES_TO_CSA + LINES_TO_SHAPER:
        analyses += [
            f"noise v(xpixel.{line}) ileak dec 20 10 1g 1",
            "if $sim_status <> 0",
            f"  echo \"Error: model: no noise on {line}\"",
            "  quit 1",
            "end",
            "setplot previous",
            f"wrdata line_{line}.txt onoise_spectrum",
            "destroy all",
        ]
    analyses += [
        "alter ileak ac = 1",
        "ac dec 20 10 1g",
        "if $sim_status <> 0",
        "  echo \"Error: model: no ac transfer\"",
        "  quit 1",
        "end",
        "wrdata transfer.txt real(v(shaped)) imag(v(shaped)) real(v(xpixel.out)) imag(v(xpixel.out))"
        " real(v(xpixel.csa_out)) imag(v(xpixel.csa_out))",
        ".endc",
    ]
    return "\n".join(analyses)


def netlist_line(path, pattern):
    """The one line of a project netlist that starts with pattern, without its comment."""
    found = [line.split("$")[0].strip() for line in (ROOT / path).read_text().splitlines() if re.match(pattern, line)]
    if len(found) != 1:
        raise BenchError(f"{path}: expected one line matching '{pattern}', found {len(found)}")
    return found[0]


def sensor():
    """The bench's sensor and the estimated wire loads on in and sum, as the channel has them."""
    return [
        netlist_line("benches/fixture.inc", r"cdet\s"),
        netlist_line("benches/fixture.inc", r"ileak\s"),
        netlist_line("analog/pixel_analog.sp", r"xw\d+ in vss cparasitic"),
        netlist_line("analog/pixel_analog.sp", r"xw\d+ sum vss cparasitic"),
    ]


def supplies(point, vdd):
    lines = [f"vdda vdda 0 {vdd!r}", "vss vss 0 0", "vpd pd 0 0", "vreset reset 0 0"]
    for line in LINES_TO_CSA + LINES_TO_SHAPER:
        lines.append(f"v{line} {line} 0 dc {point['xpixel.' + line]!r} ac 0")
    lines.append(f"vinj inj 0 dc {point['inj']!r}")
    return lines


def block_deck(title, header, netlist, body, control):
    return "\n".join([f"model: {title}", f".include {header}", f".include {netlist}", *body, ".control",
                      "set wr_singlescale", "set wr_vecnames", "op", *control, ".endc", ".end", ""])


def checked(analysis, what):
    return [analysis, "if $sim_status <> 0", f"  echo \"Error: model: {what}\"", "  quit 1", "end"]


def ac_run(source, table_name, vectors):
    """One ac run with a unit excitation in source alone, written as real and imaginary columns."""
    columns = " ".join(f"real({vector}) imag({vector})" for vector in vectors)
    return [f"alter {source} ac = 1", *checked("ac dec 10 1k 100meg", f"ac from {source}"),
            f"wrdata {table_name} {columns}", f"alter {source} ac = 0", "destroy all"]


def noise_run(output, source, table_name):
    return [f"alter {source} ac = 1", *checked(f"noise {output} {source} dec 20 10 1g 1", f"noise at {output}"),
            "setplot previous", f"wrdata {table_name} inoise_spectrum onoise_spectrum", f"alter {source} ac = 0", "destroy all"]


def amplifiers_deck(header, netlist, point, vdd):
    """Core with each amplifier's gate driven apart from its feedback node and its output held."""
    body = [
        "xcore vdda vss pd reset vbn vbnc vbp vrf in gate inj csa_out x x sum sumg out out out shaped y y core",
        *supplies(point, vdd),
        *sensor(),
        f"vg gate 0 dc {point['in']!r} ac 0",
        f"vin in 0 dc {point['in']!r} ac 0",
        f"vco csa_out 0 dc {point['xpixel.csa_out']!r} ac 0",
        f"vgs sumg 0 dc {point['sum']!r} ac 0",
        f"vsum sum 0 dc {point['sum']!r} ac 0",
        f"vso out 0 dc {point['xpixel.out']!r} ac 0",
        "hco sense_co 0 vco 1",
        "hso sense_so 0 vso 1",
    ]
    control = [
        *ac_run("vg", "csa_gate.txt", ["i(vco)", "i(vg)"]),
        *ac_run("vin", "csa_input.txt", ["i(vin)", "i(vco)"]),
        *ac_run("vgs", "shaper_gate.txt", ["i(vso)", "i(vgs)"]),
        *ac_run("vsum", "summing_node.txt", ["i(vsum)"]),
        *ac_run("vco", "coupling.txt", ["i(vsum)"]),
        *ac_run("vso", "feedback.txt", ["i(vsum)"]),
        *ac_run("vvbp", "line_vbp_current.txt", ["i(vso)"]),
        *noise_run("v(sense_co)", "vg", "csa_noise.txt"),
        *noise_run("v(sense_so)", "vgs", "shaper_noise.txt"),
    ]
    return block_deck("charge and shaper amplifiers, gates apart, outputs held", header, netlist, body, control)


def loop_deck(header, netlist, point, vdd):
    """Core with the charge amplifier's loop closed and the shaper held at its summing node."""
    body = [
        "xcore vdda vss pd reset vbn vbnc vbp vrf in in inj csa_out x x sum sum out out out shaped y y core",
        *supplies(point, vdd),
        *sensor(),
        "iin vss in dc 0 ac 0",
        f"vsum sum 0 dc {point['sum']!r}",
        f"vso out 0 dc {point['xpixel.out']!r}",
        f".nodeset v(in)={point['in']!r} v(csa_out)={point['xpixel.csa_out']!r}",
    ]
    control = ac_run("iin", "impedance.txt", ["v(csa_out)"])
    for line in LINES_TO_CSA:
        control += ac_run(f"v{line}", f"line_{line}.txt", ["v(csa_out)"])
    return block_deck("charge amplifier in its loop", header, netlist, body, control)


def rf_deck(header, netlist, point, vdd):
    """Rf alone at zero drain-source voltage, its gate on vrf."""
    device = netlist_line("analog/csa.sp", r"xmrf\s").split()
    body = [
        f"xrf drain vrf source vdda {' '.join(device[5:])}",
        f"vdda vdda 0 {vdd!r}",
        f"vvrf vrf 0 dc {point['xpixel.vrf']!r}",
        f"vd drain 0 dc {point['in']!r} ac 0",
        f"vs source 0 dc {point['in']!r}",
        "hd sense 0 vd 1",
    ]
    sweep = f"dc vd {point['in'] - RF_SWEEP!r} {point['in'] + RF_SWEEP!r} {RF_SWEEP / 300!r}"
    control = [*ac_run("vd", "rf_conductance.txt", ["i(vd)"]), *noise_run("v(sense)", "vd", "rf_noise.txt"),
               *checked(sweep, "no dc sweep of rf"), "wrdata rf_sweep.txt i(vd)"]
    return block_deck("rf at zero vds", header, netlist, body, control)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))

    # transistors: the noise bench's wake, operating point and noise
    run, deck = stage(folder, "channel", channel_deck("whole channel", header, netlist))
    ngspice(run, deck)
    enc_transistors, gain_transistors, _ = post_noise.enc_and_gain(run)
    wake = table.read(run / "wake.txt")
    point = {name: values[-1] for name, values in wake.items()}
    hold = point["xpixel.xblr.vint"] - point["xpixel.xblr.oa"]

    # bias line noise and the channel's transfer, about the same point
    lines, deck = stage(folder, "lines", without_control((run / "ac.cir").read_text()) + "\n" + lines_control(hold) + "\n.end\n")
    ngspice(lines, deck)

    # block runs
    for name, write in (("amplifiers", amplifiers_deck), ("loop", loop_deck), ("rf", rf_deck)):
        path, deck = stage(folder, name, write(header, netlist, point, vdd))
        ngspice(path, deck)

    model = extract.assemble(folder, temperature, extract.leakage(ROOT / "benches/fixture.inc"))
    enc_model, parts = channel.noise(model)
    gain_model, peaking = channel.gain(model)
    voltage, current = extract.discharge(folder)
    peak_2220, time_2220 = channel.saturated_peak(model, 2220, voltage, current)
    for name, value in [
        ("enc_e", enc_model),
        ("transistor_enc_e", enc_transistors),
        ("enc_error_pct", 100 * abs(enc_model - enc_transistors) / enc_transistors),
        ("gain_uv_per_e", gain_model * 1e6),
        ("transistor_gain_uv_per_e", gain_transistors * 1e6),
        ("gain_error_pct", 100 * abs(gain_model - gain_transistors) / gain_transistors),
        ("peaking_ns", peaking * 1e9),
        ("peak_2220_mv", peak_2220 * 1e3),
        ("peak_time_2220_ns", time_2220 * 1e9),
        ("cf_ff", model.cf * 1e15),
        ("rf_mohm", 1e-6 / model.g_rf),
        ("kappa_rf", model.kappa_rf),
        ("c_total_ff", model.c_total * 1e15),
        ("series_white_nv", 1e9 * model.series_white ** 0.5),
        ("shaper_gain", model.shaper_gain),
        *((f"shaper_ac_error_{label}_pct", 100 * (extract.shaper_gain(folder, frequency) / model.shaper_gain - 1))
          for label, frequency in SHAPER_AC),
        ("tau_f_ns", model.tau_f * 1e9),
        ("tau_s_ns", model.tau_s * 1e9),
        ("tau_p_ns", model.tau_p * 1e9),
        *((f"enc_{name}_e", value) for name, value in parts.items()),
    ]:
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, table.TableError, spectrum.SpectrumError, ValueError, KeyError) as error:
        sys.exit(f"model: {error}")
