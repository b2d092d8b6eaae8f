"""Trim bench: one mismatch sample's trip points in electrons, before and after the code search."""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
from pixelmeas import ngshared, table, trim  # noqa: E402

TARGETS = {"low": 1400, "high": 3000}
SIDES = {"low": "l", "high": "h"}

# pulse timing
# a pulse that the restorer does not hold off moves the baseline by a few mV for about 15 us,
# so the two charges come 16 us apart, after the baseline has settled to 0.05 mV
SETTLED = 17.5e-6
FIRST = 18e-6
SECOND = 34e-6
PULSE_END = SECOND + 2e-6

# threshold ramp
# at 4 mV/us the comparator's delay adds about 0.25 mV to every trip, the same at each code
RAMP_START = 0.035
RAMP_SPAN = 0.085
RAMP_RATE = 4e3
CHUNK = 1e-6
HOLD_BELOW = 0.030
SETTLE = 1e-6
AVERAGE = 0.1e-6
LEAD = 10e-9


def read(name):
    return (ROOT / "benches" / name).read_text().replace("$ROOT", str(ROOT))


def sources():
    lines = ["* thresholds above every pulse until the search moves them"]
    lines += [f"vth{side} vth{side}_src 0 pwl(0 {{vbl_v + 0.3}})" for side in "lh"]

    # a pwl edge set while the run is paused can stop the resumed run at its first corner with
    # timestep too small, so the bits are dc sources that the search alters, behind 10 ns of rc
    lines += ["", "* trim bits at code 8"]
    lines += [f"vbit{side}{bit} bit{side}{bit}_src 0 dc {'{vdd}' if bit == 3 else 0}" for side in "lh" for bit in range(4)]
    lines += [f"cbit{side}{bit} bit{side}{bit} vss 10p" for side in "lh" for bit in range(4)]

    lines += ["", "* charges for the gain curve"]
    for index, (charge, start) in enumerate(((TARGETS["low"], FIRST), (TARGETS["high"], SECOND)), start=1):
        lines.append(f"iq{index} vss in pulse(0 {{{charge}*q_e/10n}} {start:.9e} 0.1n 0.1n 9.9n 1)")

    lines += ["", ".save v(shaped) v(vbl) v(hit_l) v(hit_h) v(vthl) v(vthh)"]
    lines.append(".save v(xpixel.finl) v(xpixel.fthl) v(xpixel.finh) v(xpixel.fthh)")
    return "\n".join(lines)


def write_deck(path, title, header, netlist):
    parts = [
        f"trim: {title}",
        f".include {header}",
        f".include {netlist}",
        read("fixture.inc"),
        read("counting.inc"),
        read("trim_pixel.inc"),
        read("trim_wake.inc"),
        sources(),
        ".end",
    ]
    path.write_text("\n".join(parts) + "\n")
    return path


class Run:
    def __init__(self, session, deck):
        self.session = session
        session.load(deck)

    def column(self, name):
        return self.session.vector(name)

    def mean(self, name, span=AVERAGE):
        t = self.column("time")
        return table.mean(t, self.column(name), t[-1] - span, t[-1])

    def baseline_and_peaks(self):
        self.session.run_to(FIRST)
        t = self.column("time")
        baseline = table.mean(t, self.column("v(shaped)"), SETTLED, FIRST) - table.mean(t, self.column("v(vbl)"), SETTLED, FIRST)
        self.session.run_to(PULSE_END)
        t, shaped = self.column("time"), self.column("v(shaped)")
        return baseline, (trim.height(t, shaped, FIRST), trim.height(t, shaped, SECOND))

    def threshold(self, side):
        return self.column(f"v(vth{side})")[-1]

    def move(self, levels, duration):
        start = self.session.now + LEAD
        for side, level in levels.items():
            self.session.pwl(f"vth{side}", [(start, self.threshold(side)), (start + duration, level)])

    def static(self, side, gain):
        return trim.static_offset(self.mean(f"v(xpixel.fin{side})"), self.mean(f"v(xpixel.fth{side})"),
                                  self.mean("v(shaped)"), self.mean(f"v(vth{side})"), gain)


class Search:
    def __init__(self, run, vdd):
        self.run = run
        self.half = vdd / 2
        self.codes = {"l": 8, "h": 8}

    def ramp(self, baseline):
        """Trip offsets (shaped minus threshold) at code 8 and the follower gains of both comparators."""
        run, session = self.run, self.run.session
        base = run.mean("v(vbl)") + baseline
        run.move({side: base + RAMP_START for side in "lh"}, 3e-6)
        session.run_to(session.now + 4e-6)
        start = session.now + LEAD
        for side in "lh":
            if run.column(f"v(hit_{side})")[-1] > self.half:
                raise trim.TrimError(f"comparator {side} is high {RAMP_START * 1e3:.0f} mV above its baseline")
        end = start + RAMP_SPAN / RAMP_RATE
        for side in "lh":
            session.pwl(f"vth{side}", [(start, run.threshold(side)), (end, base + RAMP_START - RAMP_SPAN)])

        trips = {}
        while len(trips) < 2:
            if session.now >= end:
                missing = ", ".join(side for side in "lh" if side not in trips)
                raise trim.TrimError(f"comparator {missing} did not trip within {RAMP_SPAN * 1e3:.0f} mV")
            session.run_to(min(session.now + CHUNK, end))
            t = run.column("time")
            for side in "lh":
                if side not in trips:
                    when = trim.rising_edge(t, run.column(f"v(hit_{side})"), start, self.half)
                    if when is not None:
                        trips[side] = when

        t, shaped = run.column("time"), run.column("v(shaped)")
        offsets, gains = {}, {}
        for side, when in trips.items():
            threshold = run.column(f"v(vth{side})")
            offsets[side] = table.at(t, shaped, when) - table.at(t, threshold, when)
            fin, fth = run.column(f"v(xpixel.fin{side})"), run.column(f"v(xpixel.fth{side})")
            span = [k for k, time in enumerate(t) if start + 0.5e-6 <= time <= when - 0.3e-6]
            if len(span) < 5:
                raise trim.TrimError(f"comparator {side} tripped too early in its ramp")
            gains[side] = trim.slope([shaped[k] - threshold[k] for k in span], [fin[k] - fth[k] for k in span])
        for side in "lh":
            session.pwl(f"vth{side}", [(session.now + LEAD, run.threshold(side))])
        return offsets, gains

    def set_codes(self, codes):
        session = self.run.session
        for side, code in codes.items():
            old = self.codes[side]
            for bit in range(4):
                level = (code >> bit) & 1
                if level != (old >> bit) & 1:
                    session.command(f"alter @vbit{side}{bit}[dc] = {level * 2 * self.half}")
            self.codes[side] = code
        session.run_to(session.now + SETTLE)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))

    # V_L and V_H are the peaks of the same two pulses with the kit's plain sections in place of
    # its mismatch sections: one pair for every sample, which follows the netlists
    plain = folder / "nominal_header.spice"
    plain.write_text(trim.nominal_header(header.read_text()))
    nominal_deck = write_deck(folder / "trim_nominal.sp", "typical without mismatch", plain, netlist)
    sample_deck = write_deck(folder / "trim_sample.sp", f"sample {os.environ.get('SIGNOFF_SEED', '')}", header, netlist)

    with open(folder / "ngspice.log", "w") as log:
        session = ngshared.Session(log)

        # thresholds
        _, levels = Run(session, nominal_deck).baseline_and_peaks()
        level = {"l": levels[0], "h": levels[1]}

        # gain and baseline of the sample
        run = Run(session, sample_deck)
        baseline, peaks = run.baseline_and_peaks()
        curve = trim.GainCurve((TARGETS["low"], TARGETS["high"]), peaks)
        if abs(baseline) > 0.05:
            raise trim.TrimError(f"the baseline sits {baseline * 1e3:.1f} mV from vbl")

        # trips at code 8
        search = Search(run, vdd)
        offsets, gains = search.ramp(baseline)
        run.move({side: run.mean("v(shaped)") - offsets[side] - HOLD_BELOW for side in "lh"}, SETTLE)
        session.run_to(session.now + 2 * SETTLE)
        reference = {side: run.static(side, gains[side]) for side in "lh"}

        def charge(side, offset):
            return trim.trip_charge(curve, level[side], offset, baseline)

        # code search
        # both comparators stay high from here on, so each code only moves the follower outputs
        trips = {side: {8: charge(side, offsets[side])} for side in "lh"}
        targets = {SIDES[name]: value for name, value in TARGETS.items()}
        for _ in range(8):
            wanted = {side: trim.next_code(trips[side], targets[side]) for side in "lh"}
            wanted = {side: code for side, code in wanted.items() if code is not None}
            if not wanted:
                break
            search.set_codes(wanted)
            for side in wanted:
                offset = trim.code_offset(offsets[side], reference[side], run.static(side, gains[side]), gains[side])
                trips[side][wanted[side]] = charge(side, offset)
        else:
            raise trim.TrimError("the code search did not settle in 8 steps")

    in_range = True
    for name, side in SIDES.items():
        best = trim.best_code(trips[side], targets[side])
        in_range &= trim.reachable(trips[side], targets[side])
        print(f"{name}_before_e = {trips[side][8]:.1f}")
        print(f"{name}_after_e = {trips[side][best]:.1f}")
        print(f"{name}_code = {best}")
        print(f"{name}_offset_mv = {offsets[side] * 1e3:.3f}")
        print(f"{name}_follower_gain = {gains[side]:.4f}")
        print(f"{name}_level_mv = {level[side] * 1e3:.3f}")
    print(f"in_range = {int(in_range)}")
    print(f"baseline_mv = {baseline * 1e3:.3f}")
    print(f"peak_1400_mv = {peaks[0] * 1e3:.3f}")
    print(f"peak_3000_mv = {peaks[1] * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ngshared.SimulationError, trim.TrimError, table.TableError) as error:
        sys.exit(f"trim: {error}")
