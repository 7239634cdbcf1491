"""Levels of the benches that pantas render writes from the sizing point."""

import re

from . import hand
from .cells import sef
from .equations import bias, clocking
from .sizing import SizingError, need, rppd_length, snap

# The SPA bench's lines and clocks, as the bias cell and the clock path will give them
REJECTION_GHZ = 4.0
SAMPLES_PER_PERIOD = 64
SETTLE_PERIODS = 2
RECORD_PERIODS = 4


def tail_line(point, nominal):
    """The replica of the benches' tail line, as the bias cell's reference sets it."""
    reference = need(point.get("bias", {}), "reference", "bias")
    replica_ohm = bias.TAIL_DROP_V / reference * 1e3
    replica_w = 4.0
    replica_l = rppd_length(replica_ohm, replica_w)
    return {"reference_ma": reference, "replica_w": replica_w, "replica_l": replica_l,
            "replica_nominal_ohm": round(nominal.rppd_ohm(replica_l, replica_w), 2),
            "replica_switch_w": snap(bias.SWITCH_UM_PER_MA * reference),
            "rppd_tc1": bias.RPPD_TC1, "rppd_tc2": bias.RPPD_TC2}


def line_values(point, laws):
    """Each named line's value, checked against the law the bench draws it by."""
    lines = point.get("bias", {}).get("lines", {})
    for name, law in laws.items():
        if lines.get(name, {}).get("law") != law:
            raise SizingError(f"sizing: the bench draws line {name} by the {law} law")
    return {name: need(lines[name], "value", f"bias.lines.{name}") for name in laws}


def spa_levels(point, nominal):
    """Levels, replicas and analysis settings of benches/spa.sp; nominal is the device facts at tt."""
    sef_sizes = sef.sizes(point)
    clock = point.get("clock", {})
    cml3 = need(clock, "i_cml3", "clock")
    hold_line = need(point.get("bias", {}), "hold_cascode_line", "bias")
    lines = line_values(point, {"tail_spa": "tail", "tail_sef": "tail", "sef_cascode": "ratio"})
    period_s = 1 / (hand.INPUT_GHZ * 1e9)
    step_s = period_s / SAMPLES_PER_PERIOD
    return {
        "input_below_vcc": hand.INPUT_BELOW_VCC,
        "full_scale": hand.FULL_SCALE_VPP,
        "quad_high_below_vcc": round(need(clock, "r_clock_common3", "clock") * cml3 * 1e-3, 4),
        "quad_swing": round(need(clock, "r_clock_load3", "clock") * cml3 * 1e-3, 4),
        **tail_line(point, nominal),
        "sef_cascode": lines["sef_cascode"],
        "hold_line_ma": hold_line,
        "hold_line_nx": int(need(point["bias"], "hold_cascode_line_nx", "bias")),
        "sef_clock_high_below_vcc": sef_sizes["bias"]["clock_high_below_vcc"],
        "sef_clock_swing": sef_sizes["bias"]["clock_swing"],
        "input_ghz": hand.INPUT_GHZ,
        "rejection_ghz": REJECTION_GHZ,
        "step_s": step_s,
        "start_s": SETTLE_PERIODS * period_s,
        "stop_s": (SETTLE_PERIODS + RECORD_PERIODS) * period_s,
    }


# The clock bench's analysis
CLOCK_GHZ = 8.0
CLOCK_SETTLE_PERIODS = 4
CLOCK_RECORD_PERIODS = 8
CLOCK_STEP_S = 1e-12
CLOCK_SEARCH_S = 40e-12         # the SPA clock's crossing is looked for from this long before the SEF clock's
CLOCK_RANGE_BELOW_VCC = (0.8, 0.5)


def clock_levels(point, nominal):
    """Levels and analysis settings of benches/clock.sp; nominal is the device facts at tt."""
    sef_sizes = sef.sizes(point)
    lines = line_values(point, {"tail_clock": "tail", "tail_spa": "tail", "tail_sef": "tail", "sef_cascode": "ratio",
                                "cascode_clock": "ratio", "cascode_high": "ratio", "out_cascode": "ratio"})
    period_s = 1 / (CLOCK_GHZ * 1e9)
    start_s = CLOCK_SETTLE_PERIODS * period_s
    return {
        "input_below_vcc": hand.INPUT_BELOW_VCC,
        "sef_input_below_vcc": sef_sizes["bias"]["input_below_vcc"],
        **tail_line(point, nominal),
        "sef_cascode": lines["sef_cascode"],
        "cascode_clock": lines["cascode_clock"],
        "cascode_high": lines["cascode_high"],
        "out_cascode": lines["out_cascode"],
        "hold_line_ma": need(point.get("bias", {}), "hold_cascode_line", "bias"),
        "hold_line_nx": int(need(point["bias"], "hold_cascode_line_nx", "bias")),
        "least_peak": hand.CLOCK_PEAK_V[0],
        "greatest_peak": hand.CLOCK_PEAK_V[1],
        "range_low": CLOCK_RANGE_BELOW_VCC[0],
        "range_high": CLOCK_RANGE_BELOW_VCC[1],
        "clock_ghz": CLOCK_GHZ,
        "step_s": CLOCK_STEP_S,
        "start_s": start_s,
        "stop_s": start_s + CLOCK_RECORD_PERIODS * period_s,
        "edges": CLOCK_RECORD_PERIODS - 1,
        "search_s": CLOCK_SEARCH_S,
        "window_v": round(clocking.steering_window_v(125.0) / 2, 4),
    }


# The bias bench

BIAS_SETTLE_MV = 5.0
BIAS_EN_RISE_S = 2e-9
BIAS_EN_EDGE_S = 1e-9           # EN's rise and fall; at 0.1 to 0.5 ns the transient stalled at the hot corners
BIAS_EN_POINTS = 10             # breakpoints along each edge
BIAS_WAKE_POINTS = 50           # and on past the rise, through the rail pmos' turn-on, where ss_hot stalled
BIAS_ON_S = 120e-9
BIAS_EDGE_AND_ON_S = BIAS_EN_EDGE_S + BIAS_ON_S
BIAS_ENTRY_S = 100e-9
BIAS_STEP_S = 50e-12
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)


def npn_probes(text, instance, nets):
    """(name, collector, emitter) vectors of every npn13G2 of a cell's netlist, as instance drives it.

    nets maps the subcircuit's ports to the bench's nets; ground is "0".
    """
    ports = None
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        match = SUBCKT.match(line)
        if match:
            ports = match[2].split()
            if len(ports) != len(nets):
                raise SizingError(f"{instance}: {len(nets)} nets for {len(ports)} ports")
            continue
        if ports is None or words[0][0].upper() != "X" or "npn13G2" not in words:
            continue

        def probe(node):
            if node in ports:
                net = nets[ports.index(node)]
                return "0" if net == "0" else f"v({net})"
            return f"v({instance}.{node.lower()})"

        found.append((f"{instance}.{words[0].lower()}", probe(words[1]), probe(words[3])))
    if ports is None:
        raise SizingError(f"no subcircuit in the netlist of {instance}")
    return found


def bias_levels(point, nominal):
    """Levels, probes and analysis settings of benches/bias.sp; nominal is the device facts at tt."""
    from .cells import bias as bias_cell
    from . import netlist

    lines = point.get("bias", {}).get("lines", {})
    laws = {port: "v(vt)" for port in ("vts", "vtb", "vto", "vtk")}
    sleeps = {port: f"v(vcc) * {need(lines['tail_spa'], 'sleep_value', 'bias.lines.tail_spa')}"
              for port in ("vts", "vtb", "vto", "vtk")}
    for port, name in bias_cell.CASCODE_LINES.items():
        ratio = line_values(point, {name: "ratio"})[name]
        laws[port.lower()] = sleeps[port.lower()] = f"v(vcc) * {ratio}"
    laws["vch"] = "v(vchr)"
    laws["vot"] = "v(votr)"

    hold_ma = need(point.get("bias", {}), "hold_cascode_line", "bias")
    hold_nx = int(need(point["bias"], "hold_cascode_line_nx", "bias"))
    probes = npn_probes(netlist.render("tha_bias", point), "xb",
                        "vts vtb vto vtk vcb vco vkc vkh vch vot en end enb vddb vccb 0".split())
    return {
        **tail_line(point, nominal),
        "operating": sorted(laws.items()),
        "sleep": sorted(sleeps.items()),
        "hold_line_ma": need(point.get("bias", {}), "hold_cascode_line", "bias"),
        "hold_line_nx": int(need(point["bias"], "hold_cascode_line_nx", "bias")),
        "top_nx": bias_cell.TOP_NX,
        "top_ohm": round((nominal.vcc - nominal.vbe_v(bias_cell.TOP_MA / bias_cell.TOP_NX)) / bias_cell.TOP_MA * 1e3, 1),
        "hold_line_ohm": round((nominal.vcc - nominal.vbe_v(hold_ma / hold_nx)) / hold_ma * 1e3, 1),
        "loads": bias_cell.line_tails(point),
        "settle_v": BIAS_SETTLE_MV * 1e-3,
        "rise_s": BIAS_EN_RISE_S,
        "edge_s": BIAS_EN_EDGE_S,
        "on_s": BIAS_ON_S,
        "final_s": BIAS_EN_RISE_S + BIAS_ON_S - 10e-9,
        "fall_s": BIAS_EN_RISE_S + BIAS_ON_S + 0.1e-9,
        "stop_s": BIAS_EN_RISE_S + BIAS_ON_S + BIAS_ENTRY_S,
        "step_s": BIAS_STEP_S,
        "en_points": en_points(),
        "npn": probes,
    }


def en_points():
    """EN's corners as (time, fraction of VDD): the same ramps as a pulse, with a breakpoint every tenth of an
    edge, so that ngspice takes short steps while the cell switches."""
    fall = BIAS_EN_RISE_S + BIAS_EDGE_AND_ON_S
    step = BIAS_EN_EDGE_S / BIAS_EN_POINTS
    points = [(0.0, 0.0)]
    for start, low, high in ((BIAS_EN_RISE_S, 0.0, 1.0), (fall, 1.0, 0.0)):
        for index in range(BIAS_EN_POINTS + 1):
            share = index / BIAS_EN_POINTS
            points.append((start + index * step, round(low + (high - low) * share, 3)))
        if high:
            points += [(start + BIAS_EN_EDGE_S + index * step, 1.0) for index in range(1, BIAS_WAKE_POINTS + 1)]
    return [(float(f"{time:.6g}"), fraction) for time, fraction in points]


