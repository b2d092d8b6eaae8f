"""Table of the crossing runs: each bench's figures at each crossing corner, failures too."""
import pathlib
import re
import sys

CORNERS = ["ss_cold_low", "ff_hot_low", "ss_bcs", "ff_wcs"]
FIGURE = re.compile(r"^(\w+) (\w+): (.*)$")
ROW = re.compile(r"^row (\w+, (met|missed|not measured).*?)( at \w+)?$")


def rows(path):
    """The verdict of each row, as the run printed it."""
    if not path.is_file():
        return []
    return [ROW.match(line).group(1) for line in path.read_text().splitlines() if ROW.match(line)]


def read(path):
    """The bench's figures as a dict, or the reason it printed no figures."""
    if not path.is_file():
        return None, "not run"
    for line in path.read_text().splitlines():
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
            figures, reason = read(folder / f"{bench}_{corner}.txt")
            shown = reason if figures is None else ", ".join(f"{k} {v}" for k, v in figures.items())
            print(f"  {corner}: {shown}")
            for row in rows(folder / f"{bench}_{corner}.txt"):
                print(f"    row {row}")
        print()


if __name__ == "__main__":
    main()
