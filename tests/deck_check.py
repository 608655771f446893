"""Run a bench's measurement section on sources in place of its circuit"""

import re
import subprocess


def control_section(deck):
    text = deck.read_text()
    match = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    assert match, f"no control section in {deck.name}"
    return match.group(0)


def stage_sources(levels, skip, rings=16, stages=13):
    """One source per ring stage input, at 1.5 V unless levels gives another."""
    return [f"vin_{ring}_{stage} xarray.xring{ring}.in{stage} 0 {levels.get((ring, stage), 'dc 1.5')}"
            for ring in range(rings) for stage in range(stages) if (ring, stage) not in skip]


def run(tmp_path, deck, sources):
    """ngspice's output for the deck's control section over the given source lines."""
    check = tmp_path / "check.sp"
    check.write_text("* measurement check\n" + "\n".join(sources) + "\n" + control_section(deck) + "\n.end\n")
    print(f"running ngspice on {check}")
    result = subprocess.run(["ngspice", "-b", str(check)], capture_output=True, text=True, cwd=tmp_path)
    return result.stdout + result.stderr


def figure(output, name):
    values = re.findall(rf"^{name} = (\S+)$", output, re.M)
    return float(values[-1]) if values else None
