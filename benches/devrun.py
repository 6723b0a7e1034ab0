"""Run a development deck of benches/dev at one corner: python3 benches/devrun.py DECK [CORNER] [temp=T] [cwire=C].

The deck holds the circuit under test and its .control block, with no models or cells; the header of the
corner and every cell of spice/ are put in front of it. Its measures are printed from the log."""

import re
import sys
from pathlib import Path

import spicelib


def main():
    deck = Path(sys.argv[1])
    words = sys.argv[2:]
    changes = dict(word.split("=", 1) for word in words if "=" in word)
    names = [word for word in words if "=" not in word]
    corner = spicelib.corner_from_limits(names[0] if names else "tt",
                                         float(changes["cwire"]) if "cwire" in changes else None)
    if "temp" in changes:
        corner.temp = float(changes["temp"])
    tag = "_".join([corner.name, *(f"{key}{value}" for key, value in changes.items())])
    folder = spicelib.work_folder(f"dev/{deck.stem}/{tag}")
    body = deck.read_text().split("\n", 1)[1]
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    text = spicelib.run(folder, deck.stem, body, corner, title=deck.stem)
    for line in text.splitlines():
        if re.match(r"^\s*\w+\s*=\s*[-+0-9.]", line) and "Data Rows" not in line:
            print(line.strip())
    print(f"log: {folder / deck.stem}.log")


if __name__ == "__main__":
    spicelib.main_guard(main)
