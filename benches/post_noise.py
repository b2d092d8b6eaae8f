"""ENC at shaped: output noise over the small-signal charge gain of a 100 e pulse."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "measure"))
from pixelmeas import noise, pulse, table  # noqa: E402

CHARGE = 100
START = 20e-6


def enc_and_gain(folder):
    """ENC (e), charge gain (V/e) and rms output noise (V) from the noise run's tables in folder."""
    spectrum = table.read(folder / "noise.txt", needed=["onoise_spectrum"])
    columns = table.read(folder / "gain.txt", needed=["v(shaped)"])
    t, v = columns["time"], columns["v(shaped)"]
    baseline = table.mean(t, v, START - 0.5e-6, START - 0.02e-6)
    height, _ = pulse.peak(t, v, START, START + 3e-6, baseline)
    gain = height / CHARGE
    frequency = spectrum["frequency"]
    density = spectrum["onoise_spectrum"]
    return noise.enc(frequency, density, gain), gain, noise.integrate(frequency, density) ** 0.5


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    enc, gain, rms = enc_and_gain(folder)
    print(f"gain_uv_per_e = {gain * 1e6:.4f}")
    print(f"noise_uv = {rms * 1e6:.3f}")
    print(f"enc_e = {enc:.2f}")
    for block, share in sorted(noise.shares(folder / "contributions.txt").items()):
        print(f"share_{block.lstrip('x')}_pct = {share:.2f}")


if __name__ == "__main__":
    main()
