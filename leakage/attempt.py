# ---------------------------------------------------------------------------
# attempt.py  -  bit-cell copy with other device widths
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = {"signoff/novatestsram.toml": "macro.toml", "leakage/cell.toml": "leakage.toml"}


# size is W in um, or W/L
def resized(schematic, sizes):
    text = schematic
    for device, size in sizes.items():
        width, _, length = size.partition("/")
        pattern = re.compile(rf"(name={device}\nl=)([^\n]+)(\nw=)[^\n]+")
        replacement = rf"\g<1>{length}u\g<3>{width}u" if length else rf"\g<1>\g<2>\g<3>{width}u"
        text, count = pattern.subn(replacement, text)
        if count != 1:
            raise SystemExit(f"attempt: device {device} not found once in bitcell.sch")
    return text


def main(arguments):
    if len(arguments) < 2:
        raise SystemExit("usage: attempt.py FOLDER DEVICE=W[/L] ...")
    folder = Path(arguments[0])
    sizes = dict(argument.split("=") for argument in arguments[1:])
    for size in sizes.values():
        for value in size.split("/"):
            float(value)

    (folder / "cells").mkdir(parents=True, exist_ok=True)
    source = (ROOT / "cells/bitcell.sch").read_text()
    (folder / "cells/bitcell.sch").write_text(resized(source, sizes))

    # Configurations that take the copy's netlists
    for config, name in CONFIGS.items():
        text = (ROOT / config).read_text()
        text = text.replace('schematic = "build/netlist/{cell}.spice"',
                            f'schematic = "{folder}/netlist/{{cell}}.spice"')
        (folder / name).write_text(text)


if __name__ == "__main__":
    main(sys.argv[1:])
