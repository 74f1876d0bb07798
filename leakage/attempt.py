# ---------------------------------------------------------------------------
# attempt.py  -  bit-cell copy with other device widths
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = {"signoff/novatestsram.toml": "macro.toml", "leakage/cell.toml": "leakage.toml"}


def resized(schematic, widths):
    text = schematic
    for device, width in widths.items():
        pattern = re.compile(rf"(name={device}\nl=[^\n]+\nw=)[^\n]+")
        text, count = pattern.subn(rf"\g<1>{width}u", text)
        if count != 1:
            raise SystemExit(f"attempt: device {device} not found once in bitcell.sch")
    return text


def main(arguments):
    if len(arguments) < 2:
        raise SystemExit("usage: attempt.py FOLDER DEVICE=WIDTH_UM ...")
    folder = Path(arguments[0])
    widths = dict(argument.split("=") for argument in arguments[1:])
    for width in widths.values():
        float(width)

    (folder / "cells").mkdir(parents=True, exist_ok=True)
    source = (ROOT / "cells/bitcell.sch").read_text()
    (folder / "cells/bitcell.sch").write_text(resized(source, widths))

    # Configurations that take the copy's netlists
    for config, name in CONFIGS.items():
        text = (ROOT / config).read_text()
        text = text.replace('schematic = "build/netlist/{cell}.spice"',
                            f'schematic = "{folder}/netlist/{{cell}}.spice"')
        (folder / name).write_text(text)


if __name__ == "__main__":
    main(sys.argv[1:])
