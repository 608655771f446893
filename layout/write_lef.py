#!/usr/bin/env python3
"""LEF abstract of a drawn block, written by Magic"""

import argparse
import os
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
lef write {lef} -pinonly
quit -noprompt
"""


def write_lef(cell, gds, lef, power="VDD", ground="VSS"):
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    lef.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "lef.tcl"
        script.write_text(SCRIPT.format(gds=gds.resolve(), cell=cell, power=power, ground=ground,
                                        lef=lef.resolve()))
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
    print(f"wrote {lef}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("gds", type=Path)
    parser.add_argument("lef", type=Path)
    arguments = parser.parse_args()
    write_lef(arguments.cell, arguments.gds, arguments.lef)


if __name__ == "__main__":
    main()
