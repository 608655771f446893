"""ngspice decks of the model bench"""

from devices import RINGS, ROLES, instance

SUPPLIES = (1.62, 1.8, 1.98)
TEMPERATURES = (-40.0, 0.0, 25.0, 85.0, 125.0)
ENROLLMENT = (1.8, 25.0)
EXTREMES = ((1.62, -40.0), (1.62, 125.0), (1.98, -40.0), (1.98, 125.0))
SHIFT_V = 0.03
# The stage nfets are shifted by their own threshold sigma (55 mV at 0.42/0.15 in the kit's
# models), so that their second-order term is taken over the range of their draws. With
# 30 mV, the model's drift missed the transistor samples at 1.62 V and -40 C by up to 0.22%
# (design notes, failure 20).
ROLE_SHIFT_V = {"inv_n": 0.055}


def shift_v(role):
    """Threshold shift of a role's devices in the grid and corner runs, in volts."""
    return ROLE_SHIFT_V.get(role, SHIFT_V)
CLOSE_NS = 15.0
FIRST_RISE = 2
PERIODS = 2
# A 100 ps step moved a ring by up to 0.1% when another device's threshold moved by 1 mV,
# as the step sequence changed; at 50 ps the unshifted ring held within 0.002%.
STEP = "50p"
SLOWEST_MHZ = 55.0
# Each transient stops a little after the last rise it measures. The last rise comes about
# 3.6 periods after close, so a run stops (FIRST_RISE + PERIODS) / margin periods after close,
# at the lowest frequency expected: 0.64 of the last run's before a new supply or temperature,
# 0.9 of the point's own nominal run for a threshold shift of a whole role, and 0.93 of it for
# a sample. A failed measurement stops the bench.
NEW_POINT_MARGIN = 0.64
SAME_POINT_MARGIN = 0.9
SAMPLE_MARGIN = 0.93

# Threshold shifts (role, sign) on ring A and ring B of the pair in each grid run. The
# stage nfets, whose draws are widest, are shifted both ways for their second-order term.
GRID_RUNS = {
    "nominal": (None, None),
    "inv_n": (("inv_n", 1), ("inv_n", -1)),
    "p_tgn": (("inv_p", 1), ("tg_n", 1)),
    "tgp_foot": (("tg_p", 1), ("footer", 1)),
}
# Roles shifted at the corner's own point only, whose small terms are carried over the grid
# by CORNER_FOLLOWS. The wider stage 0 nfet moved the period by 9.3 ps for 30 mV at tt, half
# as much as a stage 5 or 9 nfet (19.9 and 20.1 ps), so it has a role of its own.
CORNER_RUNS = {
    "other": (("pullup", 1), ("tap", 1)),
    "stage0": (("inv_n0", 1), None),
}
# The stage 0 nfet follows the other stage nfets over the grid; the pull-ups and the tap
# keep their share of the period.
CORNER_FOLLOWS = {"inv_n0": "inv_n"}

def inverter(name, source, output, wp, wn, supply="vdd"):
    """Two kit devices with junction areas, as the benches' own drivers."""
    ap, an = 0.29 * wp, 0.29 * wn
    pp, pn = 2 * wp + 0.58, 2 * wn + 0.58
    return (f"xp{name} {output} {source} {supply} {supply} sky130_fd_pr__pfet_01v8 w={wp} l=0.15 "
            f"as={ap:.4g} ad={ap:.4g} ps={pp:.4g} pd={pp:.4g}\n"
            f"xn{name} {output} {source} 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 "
            f"as={an:.4g} ad={an:.4g} ps={pn:.4g} pd={pn:.4g}\n")


def tap_load(ring):
    """A tap as the macro loads it when its pair is selected: wire, the on multiplexer gate,
    the multiplexer output with its idle gates and wire, and a buffer into a counter pin."""
    junction = "as=0.1218 ad=0.1218 ps=1.42 pd=1.42"
    return (f"cw_tap{ring} tap{ring} 0 14f\n"
            f"xmn{ring} out{ring} vdd tap{ring} 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 {junction}\n"
            f"xmp{ring} out{ring} 0 tap{ring} vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 {junction}\n"
            f"cw_out{ring} out{ring} 0 14f\n"
            f"xbuffer{ring} out{ring} clk{ring} vdd 0 aro_buffer\n"
            f"cw_clk{ring} clk{ring} 0 52f\n")


def pair_netlist(header, subcircuits, root, pairs):
    """Pairs of the extracted array, each enabled from the bench's drivers with its taps loaded."""
    lines = [
        "* ARO model pairs",
        f".include {header}",
        f".include {subcircuits}",
        f".include {root}/spice/aro_buffer.spice",
        "",
        "* supply",
        "vsupply vdd 0 {vdd}",
        "",
        "* enable sources at the highest supply, so that one deck serves every supply",
        "vchain chain_source 0 dc 0 pwl(0 0 1n 0 1.1n 1.98)",
        f"vclose close_source 0 dc 0 pwl(0 0 {CLOSE_NS}n 0 {CLOSE_NS + 0.1}n 1.98)",
    ]
    saves = []
    for copy, pair in enumerate(pairs):
        a, b = 2 * pair, 2 * pair + 1
        lines += ["", f"* pair {pair}",
                  inverter(f"chain1_{copy}", "chain_source", f"chain_mid{copy}", 2, 1).rstrip(),
                  inverter(f"chain2_{copy}", f"chain_mid{copy}", f"chain{copy}", 4, 2).rstrip(),
                  inverter(f"chainb{copy}", f"chain{copy}", f"chain_b{copy}", 3, 1.5).rstrip(),
                  inverter(f"close1_{copy}", "close_source", f"close_mid{copy}", 1, 0.5).rstrip(),
                  inverter(f"close2_{copy}", f"close_mid{copy}", f"close{copy}", 2, 1).rstrip(),
                  inverter(f"closeb{copy}", f"close{copy}", f"close_b{copy}", 2, 1).rstrip(),
                  f"xpair{copy} chain{copy} chain_b{copy} close{copy} close_b{copy} tap{a} tap{b} vdd 0 aro_pair{pair}",
                  tap_load(a).rstrip(), tap_load(b).rstrip()]
        saves += [f"v(tap{a})", f"v(tap{b})"]
    probe = 2 * pairs[0] + 1
    lines += ["", ".save " + " ".join(saves) + f" v(xpair0.xring{probe}_out1)", ""]
    return "\n".join(lines) + "\n"


def shift_lines(devices, value_of):
    return [f"alter {instance(device)} = {value_of(device)}" for device in devices]


def nominal_name(device):
    return f"nominal_{device.name}"


def transient_block(label, supply, temperature, rings, margin=NEW_POINT_MARGIN):
    """One transient at one supply and temperature, printing the frequency of each ring."""
    lines = [
        f"* {label} at {supply} V and {temperature} C",
        f"alter vsupply dc = {supply}",
        f"option temp = {temperature}",
        f"let tstop = {CLOSE_NS}e-9 + {FIRST_RISE + PERIODS} / ({margin} * fmin)",
        f"tran {STEP} $&tstop",
        f"let half = {supply / 2}",
        "let fmin = 1e12",
    ]
    for ring in rings:
        lines += [
            f"meas tran first{ring} when v(tap{ring})=$&half rise={FIRST_RISE}",
            f"meas tran last{ring} when v(tap{ring})=$&half rise={FIRST_RISE + PERIODS}",
            f"let f{ring} = {PERIODS} / (last{ring} - first{ring})",
            f"if f{ring} < fmin",
            f"  let fmin = f{ring}",
            "end",
        ]
    values = " ".join(f"$&f{ring}" for ring in rings)
    lines.append(f"echo \"run {label} {supply} {temperature} {values}\"")
    return lines


def grid_control(devices, pair, corner_point=None):
    """Role shifts on the rings of one pair at every grid point. The lowest nominal frequency
    at the corner's own point is kept in the variable fcorner, which outlives the run's plot."""
    a, b = 2 * pair, 2 * pair + 1
    by_ring_role = {}
    for device in devices:
        if device.ring in (a, b):
            by_ring_role.setdefault((device.ring, device.role), []).append(device)
    mine = [device for device in devices if device.ring in (a, b)]

    lines = [".control", "set num_threads=1", "set noaskquit", "",
             "* read the nominal thresholds"]
    lines += [f"let {nominal_name(device)} = {instance(device)}" for device in mine]
    lines += ["", f"let fmin = {SLOWEST_MHZ}e6", ""]

    def run(label, shifts, supply, temperature, margin=NEW_POINT_MARGIN):
        block = []
        shifted = []
        for ring, shift in zip((a, b), shifts):
            if shift:
                role, sign = shift
                group = by_ring_role[(ring, role)]
                block += shift_lines(group, lambda d: f"{nominal_name(d)} + {sign * shift_v(role)}")
                shifted += group
        block += transient_block(label, supply, temperature, (a, b), margin)
        block += shift_lines(shifted, nominal_name)
        return block + [""]

    for supply in SUPPLIES:
        for temperature in TEMPERATURES:
            for index, (label, shifts) in enumerate(GRID_RUNS.items()):
                margin = NEW_POINT_MARGIN if index == 0 else SAME_POINT_MARGIN
                lines += run(label, shifts, supply, temperature, margin)
                if label == "nominal" and (supply, temperature) == corner_point:
                    lines += ["set fcorner = \"$&fmin\"", ""]
    return lines, run


def sample_control(devices, pair, samples, expected, corner_point):
    """Threshold samples of one pair at enrollment and the four extremes, then the pair
    without mismatch at the corner's own point. expected maps a point to the nominal ring
    frequency there."""
    a, b = 2 * pair, 2 * pair + 1
    mine = [device for device in devices if device.ring in (a, b)]
    lines = [".control", "set num_threads=1", "set noaskquit", "",
             "* read the nominal thresholds"]
    lines += [f"let {nominal_name(device)} = {instance(device)}" for device in mine]
    lines.append("")
    for index, draws in samples:
        lines.append(f"* threshold sample {index}")
        lines += shift_lines(mine, lambda d: f"{nominal_name(d)} + {draws[d.name]:.6e}")
        for supply, temperature in (ENROLLMENT,) + EXTREMES:
            lines.append(f"let fmin = {expected[(supply, temperature)]:.6e}")
            lines += transient_block(f"sample{index}", supply, temperature, (a, b), SAMPLE_MARGIN)
        lines += shift_lines(mine, nominal_name)
        lines.append("")
    lines.append(f"let fmin = {expected[corner_point]:.6e}")
    lines += transient_block("system", corner_point[0], corner_point[1], (a, b), SAME_POINT_MARGIN)
    return lines


def net_capacitance(text, net):
    """Sum of the extracted capacitors on one net of the array, in farads."""
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc" and net in (words[1], words[2]):
            total += float(words[3])
    if total <= 0:
        raise ValueError(f"no extracted capacitance on {net}")
    return total


def noise_deck(header, found, text, ring):
    """Jitter estimate: stage 1 of a ring at its trip point, loaded as in the array, with
    the extracted capacitance of its output and of the next stage's input."""
    width = {}
    for device in found:
        if device.ring == ring:
            width.setdefault(device.role, device.width)
    footer = sum(d.width for d in found if d.ring == ring and d.role == "footer")
    out_c = net_capacitance(text, f"xring{ring}_out1")
    next_c = net_capacitance(text, f"xring{ring}_in2")

    def device(name, d, g, s, b, model, w):
        area = 0.29 * w
        return (f"{name} {d} {g} {s} {b} {model} w={w} l=0.15 as={area:.4g} ad={area:.4g} "
                f"ps={2 * w + 0.58:.4g} pd={2 * w + 0.58:.4g}")

    nfet, pfet = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
    lines = [
        "* ARO model stage noise",
        f".include {header}",
        "vsupply vdd 0 {vdd}",
        "vbias in 0 dc 0.9 ac 1",
        "",
        "* stage 1, its footer and its load",
        device("xp1", "out", "in", "vdd", "vdd", pfet, width["inv_p"]),
        device("xn1", "out", "in", "foot", "0", nfet, width["inv_n"]),
        device("xfoot", "foot", "vdd", "0", "0", nfet, footer),
        "xc1 out 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4",
        device("xtn1", "out", "vdd", "next", "0", nfet, width["tg_n"]),
        device("xtp1", "out", "0", "next", "vdd", pfet, width["tg_p"]),
        device("xu2", "vdd", "0", "next", "0", "sky130_fd_pr__nfet_01v8_lvt", 0.42),
        device("xp2", "out2", "next", "vdd", "vdd", pfet, width["inv_p"]),
        device("xn2", "out2", "next", "foot", "0", nfet, width["inv_n"]),
        f"cwire_out out 0 {out_c:.4e}",
        f"cwire_next next 0 {next_c:.4e}",
        "",
        ".control",
        "set num_threads=1",
        "option sparse",
        "dc vbias 0.2 1.8 1m",
        "let half = v(vdd)[0] / 2",
        "meas dc trip when v(out)=$&half fall=1",
        "set trip_v = $&trip",
        "alter vbias dc = $trip_v",
        "op",
        "let out_v = v(out)",
        "set out_v = $&out_v",
        "noise v(out) vbias dec 20 1e5 1e11",
        "setplot noise2",
        "let noise_v = onoise_total",
        "echo \"noise $trip_v $out_v $&noise_v\"",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def slew_lines(supply, ring):
    """Slope of stage 1 of a ring between 40% and 60% of the supply, after a transient."""
    node = f"v(xpair0.xring{ring}_out1)"
    low, high = 0.4 * supply, 0.6 * supply
    return [
        f"meas tran fall_high when {node}={high} fall=2",
        f"meas tran fall_low when {node}={low} fall=2",
        f"meas tran rise_low when {node}={low} rise=2",
        f"meas tran rise_high when {node}={high} rise=2",
        f"let slew_fall = {high - low} / (fall_low - fall_high)",
        f"let slew_rise = {high - low} / (rise_high - rise_low)",
        "echo \"slew $&slew_fall $&slew_rise\"",
    ]


def idle_netlist(header, netlist, root, supply, pair=3, enable_ns=30.0):
    """The whole core at one supply, disabled by its controller after one enable of a pair."""
    bits = [(pair >> bit) & 1 for bit in range(3)]
    lines = [
        "* ARO model idle bias",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/spice/aro_ctrl.spice",
        f".include {root}/spice/aro_mux.spice",
        f".include {root}/spice/aro_buffer.spice",
        f".include {root}/spice/aro_periphery.spice",
        "",
        "* supplies",
        f"vsupply vdd 0 {supply}",
        f"vsupply_ctrl vdd_ctrl 0 {supply}",
        "",
        "* inputs through the bench's own drivers",
        f"venable en_source 0 pwl(0 0 5n 0 5.1n {supply} {5 + enable_ns:g}n {supply} {5.1 + enable_ns:g}n 0)",
        inverter("en1", "en_source", "en_mid", 0.84, 0.42, "vdd_ctrl").rstrip(),
        inverter("en2", "en_mid", "en", 1.68, 0.84, "vdd_ctrl").rstrip(),
    ]
    for bit, level in enumerate(bits):
        value = f"{supply}" if level else "0"
        lines += [f"vpair{bit} pair{bit}_source 0 {value}",
                  inverter(f"pair{bit}a", f"pair{bit}_source", f"pair{bit}_mid", 0.84, 0.42, "vdd_ctrl").rstrip(),
                  inverter(f"pair{bit}b", f"pair{bit}_mid", f"pair{bit}", 1.68, 0.84, "vdd_ctrl").rstrip()]
    ports = (
        " ".join(f"chain_en_{p}" for p in range(8)),
        " ".join(f"chain_en_b_{p}" for p in range(8)),
        " ".join(f"close_en_{p}" for p in range(8)),
        " ".join(f"close_en_b_{p}" for p in range(8)),
        " ".join(f"tap{ring}" for ring in range(RINGS)),
    )
    lines += ["", "* core",
              "xarray " + " ".join(ports) + " vdd 0 aro_array",
              "xcore en pair0 pair1 pair2 clk_a clk_b " + " ".join(ports) + " vdd vdd_ctrl 0 aro_periphery",
              "cload_a clk_a 0 55f",
              "cload_b clk_b 0 55f",
              ""]
    probes = [f"v(xarray.xring{ring}_in{stage})" for ring in range(RINGS) for stage in range(13)]
    lines.append(".save v(en) v(vdd) " + " ".join(probes))
    return "\n".join(lines) + "\n", probes


def idle_control(probes, temperature, settle_us=2.0):
    lines = [".control", "set num_threads=1", "set noaskquit", f"option temp = {temperature}",
             "* steps of up to 20 ns once the rings have stopped",
             f"tran 50p {settle_us}u 0 20n",
             "let half = v(vdd)[0] / 2",
             "meas tran disable when v(en)=$&half fall=1",
             "let after = disable + 200e-9",
             "let last = length(time) - 1",
             "let supply = v(vdd)[0]",
             "echo \"idle supply $&supply\""]
    for probe in probes:
        name = probe[2:-1].replace(".", "_")
        lines += [f"meas tran at_{name} find {probe} at=$&after",
                  f"let end_{name} = {probe}[last]",
                  f"echo \"idle {probe} $&at_{name} $&end_{name}\""]
    lines += ["rusage all", ".endc", ".end"]
    return lines
