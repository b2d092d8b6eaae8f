"""The channel's parameters from the model bench's block runs at one corner."""
import re

import numpy as np

from . import blocks, channel, spectrum

LINES_TO_CSA = ("vbn", "vbnc", "vrf")
REFERENCE = 100e3
FLICKER_BAND = (1e3, 10e6)


def assemble(folder, celsius, leakage):
    """The channel's parameters from the block runs in folder."""
    amplifiers, loop_run, rf, lines = (folder / name for name in ("amplifiers", "loop", "rf", "lines"))
    cf, g_rf = blocks.feedback(loop_run / "impedance.txt", "v(csa_out)", REFERENCE)

    # feedback device at zero drain-source voltage
    rf_frequency, rf_columns = spectrum.read(rf / "rf_noise.txt", ["inoise_spectrum", "onoise_spectrum"])
    g_device = blocks.conductance(rf / "rf_conductance.txt", "i(vd)", REFERENCE)
    current_squared = blocks.at(rf_frequency, rf_columns["onoise_spectrum"] ** 2, REFERENCE)
    kappa = blocks.excess_noise(current_squared, g_device, celsius)

    # charge amplifier, gate apart
    g_m = blocks.transconductance(amplifiers / "csa_gate.txt", "i(vco)", REFERENCE)
    csa_frequency, csa_columns = spectrum.read(amplifiers / "csa_noise.txt", ["onoise_spectrum"])
    white, flicker = blocks.white_and_flicker(csa_frequency, csa_columns["onoise_spectrum"] / g_m, *FLICKER_BAND)

    # bias lines into the charge amplifier, and vbp into the shaper's output
    lines_to_csa = {}
    for name in LINES_TO_CSA:
        frequency, columns = spectrum.read(lines / f"line_{name}.txt", ["onoise_spectrum"])
        transfer_frequency, transfer = spectrum.complex_column(loop_run / f"line_{name}.txt", "v(csa_out)")
        lines_to_csa[name] = channel.Line(frequency, columns["onoise_spectrum"],
                                          spectrum.transfer_on(transfer_frequency, transfer, frequency))
    g_ms = blocks.transconductance(amplifiers / "shaper_gate.txt", "i(vso)", REFERENCE)
    frequency, columns = spectrum.read(lines / "line_vbp.txt", ["onoise_spectrum"])
    vbp_frequency, vbp_current = spectrum.complex_column(amplifiers / "line_vbp_current.txt", "i(vso)")
    summing_lines = {"vbp": channel.Line(frequency, columns["onoise_spectrum"],
                                         spectrum.transfer_on(vbp_frequency, vbp_current / g_ms, frequency))}

    # shaper: its noise at the summing node and its poles in place
    shaper_frequency, shaper_columns = spectrum.read(amplifiers / "shaper_noise.txt", ["onoise_spectrum"])
    transfer_frequency, shaped = spectrum.complex_column(lines / "transfer.txt", "v(shaped)")
    _, out = spectrum.complex_column(lines / "transfer.txt", "v(xpixel.out)")
    _, csa_out = spectrum.complex_column(lines / "transfer.txt", "v(xpixel.csa_out)")
    cc = blocks.capacitance(amplifiers / "coupling.txt", "i(vsum)", REFERENCE)
    ch = blocks.capacitance(amplifiers / "feedback.txt", "i(vsum)", REFERENCE)
    tau_s = blocks.pole(transfer_frequency, out / csa_out, cc / ch)
    tau_p = blocks.pole(transfer_frequency, shaped / out, 1.0)

    model = channel.Channel(
        celsius=celsius,
        leakage=leakage,
        cf=cf,
        g_rf=g_rf,
        kappa_rf=kappa,
        c_in=blocks.capacitance(amplifiers / "csa_input.txt", "i(vin)", REFERENCE),
        c_gate=blocks.capacitance(amplifiers / "csa_gate.txt", "i(vg)", REFERENCE),
        series_white=white,
        series_flicker=flicker,
        lines=lines_to_csa,
        summing_lines=summing_lines,
        shaper_frequency=shaper_frequency,
        shaper_density=shaper_columns["onoise_spectrum"] / g_ms,
        c_sum=blocks.capacitance(amplifiers / "summing_node.txt", "i(vsum)", REFERENCE),
        c_sum_gate=blocks.capacitance(amplifiers / "shaper_gate.txt", "i(vgs)", REFERENCE),
        cc=cc,
        tau_s=tau_s,
        tau_p=tau_p,
        shaper_gain=cc / ch,
    )
    return model


def discharge(folder):
    """The feedback device's current against Cf's voltage in the direction a signal drives it.

    A signal current with the orientation of the loop run's source moves the output by the sign
    of the transimpedance, and the device then carries the current back, so the returned current
    has the sign of the voltage.
    """
    frequency, impedance = spectrum.complex_column(folder / "loop" / "impedance.txt", "v(csa_out)")
    sign = float(np.sign(blocks.at(frequency, impedance.real, REFERENCE)))
    source, columns = spectrum.read_columns(folder / "rf" / "rf_sweep.txt", "v-sweep", ["i(vd)"])
    middle = np.argmin(np.abs(source - np.median(source)))
    voltage = sign * (source - source[middle])
    current = -sign * columns["i(vd)"]
    near = np.abs(voltage) > 0
    if np.any(voltage[near] * current[near] < 0):
        raise spectrum.SpectrumError("the feedback device's current does not follow its voltage")
    order = np.argsort(voltage)
    return voltage[order], current[order]




def leakage(fixture):
    """The sensor's leakage current from the bench fixture's ileak source."""
    found = re.findall(r"(?im)^ileak\s+\S+\s+\S+\s+dc\s+(\S+)", fixture.read_text())
    if len(found) != 1:
        raise spectrum.SpectrumError(f"{fixture}: expected one ileak source with a dc value, found {len(found)}")
    value = found[0].lower()
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)


def shaper_gain(folder, frequency):
    """The shaper's closed-loop gain in place, |v(out)/v(csa_out)| from the channel's .ac run."""
    transfer_frequency, out = spectrum.complex_column(folder / "lines" / "transfer.txt", "v(xpixel.out)")
    _, csa_out = spectrum.complex_column(folder / "lines" / "transfer.txt", "v(xpixel.csa_out)")
    return float(blocks.at(transfer_frequency, np.abs(out / csa_out), frequency))
