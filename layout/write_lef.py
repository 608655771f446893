#!/usr/bin/env python3
"""LEF abstract of a drawn block, written by Magic"""

import argparse
import os
import re
import subprocess
import tempfile
from pathlib import Path

# The kit's Magic start-up names only VPWR and VGND as supplies, so the
# block's own supply ports are given their use before the LEF is written.
SCRIPT = """gds read {gds}
load {cell}
select top cell
port {power} use power
port {ground} use ground
{classes}
lef write {lef} -pinonly
quit -noprompt
"""


def write_lef(cell, gds, lef, inputs=(), outputs=(), power="VDD", ground="VSS"):
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    lef.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "lef.tcl"
        directions = [(name, "input") for name in inputs] + [(name, "output") for name in outputs]
        classes = "\n".join(f"port {name} class {direction}" for name, direction in directions)
        script.write_text(SCRIPT.format(gds=gds.resolve(), cell=cell, power=power, ground=ground,
                                        classes=classes, lef=lef.resolve()))
        print(f"running magic on {gds} for {cell}")
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                                cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"magic failed:\n{result.stdout}\n{result.stderr}")

    # check that the supplies came out as power and ground pins
    text = lef.read_text() if lef.exists() else ""
    for name, use in ((power, "POWER"), (ground, "GROUND")):
        if f"PIN {name}\n    USE {use} ;" not in text:
            raise SystemExit(f"{lef}: pin {name} is not marked USE {use}")
    for name, direction in directions:
        if not re.search(rf"PIN {name}\n(    .*\n)*?    DIRECTION {direction.upper()} ;", text):
            raise SystemExit(f"{lef}: pin {name} is not marked DIRECTION {direction.upper()}")
    print(f"wrote {lef}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("gds", type=Path)
    parser.add_argument("lef", type=Path)
    parser.add_argument("--inputs", nargs="*", default=[], help="signal pins written as inputs")
    parser.add_argument("--outputs", nargs="*", default=[], help="signal pins written as outputs")
    arguments = parser.parse_args()
    write_lef(arguments.cell, arguments.gds, arguments.lef, arguments.inputs, arguments.outputs)


if __name__ == "__main__":
    main()
