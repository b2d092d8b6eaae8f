"""Table of the crossing runs: each bench's figures at each crossing corner, failures too."""
import pathlib
import re
import sys

CORNERS = ["ss_cold_low", "ff_hot_low", "ss_bcs", "ff_wcs"]
FIGURE = re.compile(r"^(\w+) (\w+): (.*)$")
ROW = re.compile(r"^row (\w+, (met|missed|not measured).*?)( at \w+)?$")


def rows(lines):
    """The verdict of each row, as the run printed it."""
    return [match.group(1) for match in map(ROW.match, lines) if match]


def read(lines):
    """The bench's figures as a dict, or the reason it printed no figures."""
    for line in lines:
        match = FIGURE.match(line)
        if not match:
            continue
        text = match.group(3)
        if "=" not in text.split(",")[0]:
            return None, text.split(";")[0][:120]
        figures = {}
        for item in text.split(", "):
            name, _, value = item.partition("=")
            figures[name.strip()] = value.strip()
        return figures, None
    return None, "no figures printed"


def main():
    folder = pathlib.Path(sys.argv[1])
    benches = sorted({path.stem.split("_", 1)[0] for path in folder.glob("*.txt")
                      if path.stem != "table"})
    for bench in benches:
        print(f"{bench}")
        print()
        for corner in CORNERS:
            path = folder / f"{bench}_{corner}.txt"
            if not path.is_file():
                print(f"  {corner}: not run")
                continue
            lines = path.read_text().splitlines()
            figures, reason = read(lines)
            shown = reason if figures is None else ", ".join(f"{k} {v}" for k, v in figures.items())
            print(f"  {corner}: {shown}")
            for row in rows(lines):
                print(f"    row {row}")
        print()


if __name__ == "__main__":
    main()
