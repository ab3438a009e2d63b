"""Sizing study"""

from dataclasses import replace

from eskerpump import model, sizing
from eskerpump.model import ModelError

SPECIFICATION_EFFICIENCY_PCT = 55.0
SPECIFICATION_VOUT_MIN_V = 0.95
SPECIFICATION_RIPPLE_MV = 60.0
EFFICIENCY_CORNERS = ("tt", "ff_cold", "ss_hot")
RIPPLE_CORNERS = ("ff_cold", "tt")
SCALES = (0.5, 1.0, 1.5, 2.0, 3.0)
WIDE_SCALES = (0.0, 0.5, 1.0, 1.5, 2.0)
RAILS = [(s2, s1) for s2 in ("VIN", "VP", "VQ") for s1 in ("VP", "VQ")]
PUMP_RATIO = 12.0
# Fingers of the widest switch that the study's scaled points draw
STUDY_FINGERS = 36


def shapes_studied():
    return [(fingers * sizing.FINGER_UM, fingers, sizing.LENGTH_UM) for fingers in range(1, STUDY_FINGERS + 1)]


def study_figures(point, tables, rows, parasitics):
    """The three rows' figures at their named corners, and the worst efficiency at 0.1 mA at both
    control powers."""
    outline = model.Outlines(sizing.capbank_outline(point.flying), sizing.capbank_outline(point.output), {})
    found = {}
    vin, load = rows.efficiency
    every = {corner: model.evaluate(point, tables[corner], vin, load, rows.vout_v, parasitics, outline).terms
             for corner in tables}
    for corner in EFFICIENCY_CORNERS:
        found[f"efficiency {corner}"] = every[corner]["efficiency_pct"]
    found["efficiency worst"] = min(terms["efficiency_pct"] for terms in every.values())
    found["wide at 1 mA"] = max(terms["wide_on"] for terms in every.values())
    vin, load = rows.floor
    for corner in sizing.FLOOR_CORNERS:
        terms = model.evaluate(point, tables[corner], vin, load, rows.vout_v, parasitics, outline,
                               t_off=point.t_dead_ns * 1e-9, wide=True).terms
        found[f"vout {corner}"] = terms["vout_v"]
        found[f"r_dead {corner}"] = terms["r_eff_ohm"]
        supply = min(terms[f"v_{name}_drive_v"] for name in sizing.DRIVEN)
        found["driver supply"] = min(found.get("driver supply", supply), supply)
    vin, load = rows.ripple
    for corner in RIPPLE_CORNERS:
        found[f"ripple {corner}"] = model.evaluate(point, tables[corner], vin, load, rows.vout_v, parasitics,
                                                   outline).terms["ripple_mv"]
    vin, load = rows.light
    for name, control in (("budget", rows.control_budget_w), ("target", rows.control_target_w)):
        found[f"light {name}"] = min(
            model.evaluate(point, corner_tables, vin, load, rows.vout_v, parasitics, outline,
                           control=control).terms["efficiency_pct"] for corner_tables in tables.values())
    return found


def margins(found, rows):
    """Each row's margin: efficiency above 55 %, VOUT above 0.95 V, ripple below the sizing's limit."""
    return {
        "efficiency": found["efficiency worst"] - SPECIFICATION_EFFICIENCY_PCT,
        "vout": 1e3 * (min(found[f"vout {corner}"] for corner in sizing.FLOOR_CORNERS) - SPECIFICATION_VOUT_MIN_V),
        "ripple": rows.ripple_max_mv - max(found[f"ripple {corner}"] for corner in RIPPLE_CORNERS),
        "driver": 1e3 * (found["driver supply"] - sizing.DRIVER_SUPPLY_MIN_V),
    }


def scaled(point, tables, factor, wide=False):
    """The point with every narrow (or wide) segment scaled, in whole fingers, bootstraps resized."""
    switches = {}
    for name, switch in point.switches.items():
        if wide:
            fingers = max(0, round(switch.wide_fingers * factor))
            switches[name] = replace(switch, wide_width_um=fingers * switch.finger_width_um, wide_fingers=fingers)
        else:
            fingers = max(1, round(switch.fingers * factor))
            switches[name] = replace(switch, width_um=fingers * switch.finger_width_um, fingers=fingers)
    ratios = ratios_of(point, tables)
    sizes = sizing.bootstrap_sizes(switches, point.rails, tables, 2.4, ratios)
    return replace(point, switches=switches, bootstraps_pf=sizes)


def ratios_of(point, tables):
    unit = sizing.bootstrap_sizes(point.switches, point.rails, tables, 2.4, {"s1": 1.0, "s3": 1.0, "pump": 1.0})
    return {key: point.bootstraps_pf.get(key, PUMP_RATIO * unit.get(key, 1.0)) / unit.get(key, 1.0)
            for key in ("s1", "s3", "pump")}


def with_rails(point, tables, s2, s1_refill):
    ratios = ratios_of(point, tables)
    ratios["pump"] = PUMP_RATIO
    rails = dict(point.rails, s2=s2, s1_refill=s1_refill)
    sizes = sizing.bootstrap_sizes(point.switches, rails, tables, 2.4, ratios)
    return replace(point, rails=rails, bootstraps_pf=sizes)


def row(label, point, tables, rows, parasitics):
    try:
        found = study_figures(point, tables, rows, parasitics)
    except ModelError as exception:
        return label, None, str(exception)
    return label, found, margins(found, rows)


def widths_label(point, wide=False):
    values = [switch.wide_width_um if wide else switch.width_um for switch in point.switches.values()]
    return " / ".join(f"{value:g}" for value in values)


HEADINGS = ("eff tt", "eff ff_cold", "eff ss_hot", "VOUT ss_cold", "VOUT ss_hot", "ripple ff_cold", "ripple tt",
            "driver V", "margin eff", "margin VOUT", "margin ripple", "margin driver")


def cells(found, margin):
    if found is None:
        return ["unsolved"] + [""] * (len(HEADINGS) - 1)
    return [f"{found['efficiency tt']:.1f}", f"{found['efficiency ff_cold']:.1f}", f"{found['efficiency ss_hot']:.1f}",
            f"{found['vout ss_cold']:.3f}", f"{found['vout ss_hot']:.3f}", f"{found['ripple ff_cold']:.1f}",
            f"{found['ripple tt']:.1f}", f"{found['driver supply']:.2f}", f"{margin['efficiency']:+.1f}",
            f"{margin['vout']:+.0f}", f"{margin['ripple']:+.1f}", f"{margin['driver']:+.0f}"]


def grid(title, first, entries):
    """An RST grid table of one study."""
    head = [first, *HEADINGS]
    body = [[label, *cells(found, margin)] for label, found, margin in entries]
    widths = [max(len(line[index]) for line in [head, *body]) for index in range(len(head))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"

    def line(values):
        return "| " + " | ".join(value.ljust(width) for value, width in zip(values, widths)) + " |"

    lines = [title, "~" * len(title), "", rule, line(head), rule.replace("-", "=")]
    for values in body:
        lines += [line(values), rule]
    return lines + [""]


def run(point, single, tables, rows, parasitics, command, plot=None):
    """Text of the study's tables, and the plot where a path is given."""
    entries = {"choice": [row("two segments (the design point)", point, tables, rows, parasitics),
                          row("one width per switch", single, tables, rows, parasitics)]}
    entries["narrow"] = [row(widths_label(scaled(point, tables, factor)), scaled(point, tables, factor), tables, rows,
                             parasitics) for factor in SCALES]
    entries["wide"] = [row(widths_label(scaled(point, tables, factor, True), True), scaled(point, tables, factor, True),
                           tables, rows, parasitics) for factor in WIDE_SCALES]
    entries["single"] = [row(widths_label(scaled(single, tables, factor)), scaled(single, tables, factor), tables, rows,
                             parasitics) for factor in SCALES]
    entries["rails"] = [row(f"S2 {s2}, S1 refill {s1}", with_rails(point, tables, s2, s1), tables, rows, parasitics)
                        for s2, s1 in RAILS]
    light = study_figures(point, tables, rows, parasitics)
    lines = [".. Generated by `" + command + "`. Do not edit it by hand: run the command again.", ""]
    lines += grid("Segments against one width", "design", entries["choice"])
    lines += grid("Narrow segment", "narrow width S1 / S2 / S3 / S4 (um)", entries["narrow"])
    lines += grid("Wide segment", "wide width S1 / S2 / S3 / S4 (um)", entries["wide"])
    lines += grid("One width per switch", "width S1 / S2 / S3 / S4 (um)", entries["single"])
    lines += grid("Rails", "S2 rail and S1 refill rail", entries["rails"])
    lines += ["Light load", "~~~~~~~~~~", ""] + light_table(rows, light)
    if plot:
        draw(plot, entries, point, single)
    return "\n".join(lines) + "\n"


def light_table(rows, light):
    body = [("control power", "worst efficiency at 0.1 mA, VIN 2.4 V"),
            (f"{rows.control_budget_w * 1e3:.2f} mW (budget)", f"{light['light budget']:.1f} %"),
            (f"{rows.control_target_w * 1e3:.2f} mW (design target)", f"{light['light target']:.1f} %")]
    widths = [max(len(line[index]) for line in body) for index in range(2)]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"

    def line(values):
        return "| " + " | ".join(value.ljust(width) for value, width in zip(values, widths)) + " |"

    return [rule, line(body[0]), rule.replace("-", "="), line(body[1]), rule, line(body[2]), rule, ""]


def draw(path, entries, point, single):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (left, right) = pyplot.subplots(1, 2, figsize=(9, 3.6))
    for key, label, marker in (("narrow", "narrow segment, wide kept", "o"), ("single", "one width per switch", "s")):
        base = point if key == "narrow" else single
        totals = [sum(round(switch.fingers * factor) * switch.finger_width_um for switch in base.switches.values())
                  for factor in SCALES]
        values = [(total, found) for total, (_, found, _) in zip(totals, entries[key]) if found]
        left.plot([total for total, _ in values], [found["efficiency worst"] for _, found in values], marker=marker,
                  label=label)
        right.plot([total for total, _ in values], [1e3 * min(found["vout ss_cold"], found["vout ss_hot"])
                                                    for _, found in values], marker=marker, label=label)
    left.axhline(SPECIFICATION_EFFICIENCY_PCT, color="grey", linestyle="--")
    right.axhline(1e3 * SPECIFICATION_VOUT_MIN_V, color="grey", linestyle="--")
    left.set_xlabel("width switched at 1 mA, S1 to S4 (um)")
    left.set_ylabel("worst efficiency at 1 mA, 2.4 V (%)")
    right.set_xlabel("width switched at 1 mA, S1 to S4 (um)")
    right.set_ylabel("lowest VOUT at the floor, 2.2 V (mV)")
    left.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)
