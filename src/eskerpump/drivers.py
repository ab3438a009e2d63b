"""Gate driver sizing"""

import math
from dataclasses import dataclass

from eskerpump import devices, model
from eskerpump.design import (CHAINS, REFILLS, Chain, DesignError, Inverter, Refill, RefillSwitch, chain_domain,
                              hv_domain)
from eskerpump.units import number

# Ratio of the last stage's load charge to its input charge, and of every earlier stage's. A
# front taper below the last one keeps the first stage's edge, which sets the turn-off delay,
# short for little charge.
TAPER = 14.0
FRONT_TAPER = 6.0
# PMOS width over NMOS width in every inverter
PMOS_RATIO = {"hv": 2.0, "lv": 2.0}
LENGTH_UM = {"hv": 0.45, "lv": 0.13}
# Keep fingers short enough that the kit's GatPoly (7 ohm/sq) adds little to each stage's
# on-resistance: 10 um of hv finger is about 50 ohm, 5 um of lv finger about 90 ohm.
FINGER_MAX_UM = {"hv": 10.0, "lv": 5.0}
WIDTH_MINIMUM_UM = {"hv": 0.3, "lv": 0.15}
WIDTH_STEP_UM = 0.05
# Largest first-stage NMOS that a chain of two stages may show its input before it takes two more
INPUT_NMOS_MAX_UM = 2.0
OVERHEAD_BUDGET = 0.2
# Junction, crowbar and input charge of a chain per coulomb of its stages' gate charge, the
# largest that tests/cases/drivers/taper.py measured at taper 14 over tt, ss_hot, ss_cold and ff_hot
SELF_LOAD = {"hv": 1.11, "lv": 1.36}
REFILL_LENGTH_UM = 0.4
# Time constants of the refill, its on-resistance into the bootstrap, inside t_ON
REFILL_TIME_CONSTANTS = 3.0
REFILL_CORNER = "ss_hot"
TABLE_CORNER = "tt"


class DriverError(ValueError):
    pass


@dataclass(frozen=True)
class Domain:
    """Gate capacitance per um of width at a domain's supply, in farads."""

    family: str
    volts: float
    switch_f_per_um: float
    nmos_f_per_um: float
    pmos_f_per_um: float


def fingers_of(width, family):
    """Total width and fingers of one device, fingers no wider than the family's limit."""
    width = max(width, WIDTH_MINIMUM_UM[family])
    fingers = max(1, math.ceil(width / FINGER_MAX_UM[family] - 1e-9))
    finger = max(WIDTH_MINIMUM_UM[family], round(width / fingers / WIDTH_STEP_UM) * WIDTH_STEP_UM)
    return round(finger * fingers, 4), fingers


def inverter(input_f, domain):
    """Inverter whose input capacitance is input_f, or the smallest that the kit draws."""
    family = domain.family
    ratio = PMOS_RATIO[family]
    nmos = input_f / (domain.nmos_f_per_um + ratio * domain.pmos_f_per_um)
    nmos_width, nmos_fingers = fingers_of(nmos, family)
    pmos_width, pmos_fingers = fingers_of(nmos * ratio, family)
    return Inverter(nmos_width, nmos_fingers, pmos_width, pmos_fingers, LENGTH_UM[family])


def input_f(stage, domain):
    return stage.nmos_width_um * domain.nmos_f_per_um + stage.pmos_width_um * domain.pmos_f_per_um


def chain(width_um, domain, taper=TAPER):
    """Stages from input to output that drive a switch of width_um, the last at taper times its
    input and the others at the front taper."""
    load = width_um * domain.switch_f_per_um
    stages = []
    while True:
        stage = inverter(load / (FRONT_TAPER if stages else taper), domain)
        stages.insert(0, stage)
        load = input_f(stage, domain)
        if len(stages) % 2 == 0 and stage.nmos_width_um <= INPUT_NMOS_MAX_UM:
            return stages


def overhead(stages, width_um, domain):
    """Estimated overhead charge of a chain over its switch's gate charge."""
    gates = sum(input_f(stage, domain) for stage in stages)
    return (1 + SELF_LOAD[domain.family]) * gates / (width_um * domain.switch_f_per_um)


def size(switches, domains, bootstrap_pf, unit_pf, refill_ohm_um, refill_gate_f_per_um, t_on_ns, taper=TAPER):
    """Buffer chains, refill switches and bootstrap unit counts of one phase.

    domains maps "s1".."s4" to a Domain; refill_ohm_um is the refill PMOS's on-resistance times width."""
    drivers = {}
    for name in CHAINS:
        switch = switches[chain_domain(name)]
        width = switch.wide_width_um if name.endswith("w") else switch.width_um
        if width <= 0:
            continue
        domain = domains[chain_domain(name)]
        stages = chain(width, domain, taper)
        found = overhead(stages, width, domain)
        if found > OVERHEAD_BUDGET:
            raise DriverError(f"driver.{name}: estimated overhead {found:.4f} of the switch's gate charge "
                              f"exceeds the budget of {number(OVERHEAD_BUDGET)} at taper {number(taper)}")
        drivers[name] = Chain(chain_domain(name), domain.family == "hv", stages)
    refills = {}
    for name in REFILLS:
        capacitance = bootstrap_pf[name] * 1e-12
        width = refill_ohm_um * capacitance * REFILL_TIME_CONSTANTS / (t_on_ns * 1e-9)
        width, fingers = fingers_of(width, "hv")
        gate = width * refill_gate_f_per_um
        # Leave the refill's order to its input's timing. An inverter that turned the refill on
        # through the smallest NMOS took about 1 ns to open it, which left the bootstraps short by
        # up to 0.4 V on the gate-drive bench.
        driver = inverter(gate / FRONT_TAPER, domains[name])
        refills[name] = Refill(RefillSwitch(width, fingers, REFILL_LENGTH_UM), driver)
    units = {name: max(1, math.ceil(bootstrap_pf[name] / unit_pf - 1e-9)) for name in REFILLS}
    return drivers, refills, units


def domain_volts(rails, vin, vout, vdrv):
    """Supply of each domain: the bootstrap, the S2 rail above VOUT, and S4's rail."""
    above = {"VIN": vin - vout, "VQ": vin}
    if rails["s2"] not in above or rails["s1_refill"] != "VQ":
        raise DriverError(f"no driver is sized for S2 on {rails['s2']} or S1 refilled from {rails['s1_refill']}: "
                          f"esk_gdrv takes S2 on VIN or VQ and S1 refilled from VQ")
    return {"s1": vin, "s2": above[rails["s2"]], "s3": vin, "s4": vin if rails["s4"] == "VIN" else vdrv}


def buffer_sweeps(family):
    name_n, name_p = f"sg13_{family}_nmos", f"sg13_{family}_pmos"
    common = {"width_um": FINGER_MAX_UM[family], "fingers": 1, "length_um": LENGTH_UM[family]}
    return [(name, kind(name, TABLE_CORNER, **common)) for name in (name_n, name_p)
            for kind in (devices.channel_sweep, devices.miller_sweep)]


def tables(build=devices.BUILD, workers=None):
    """Per-um tables of the buffers' devices at tt and of the refill PMOS at tt and its corner."""
    plan = {}
    for family in ("hv", "lv"):
        sweeps = buffer_sweeps(family)
        plan[(family, "nmos")] = sweeps[:2]
        plan[(family, "pmos")] = sweeps[2:]
    for corner in (TABLE_CORNER, REFILL_CORNER):
        common = {"width_um": FINGER_MAX_UM["hv"], "fingers": 1, "length_um": REFILL_LENGTH_UM}
        plan[("refill", corner)] = [("sg13_hv_pmos", devices.channel_sweep("sg13_hv_pmos", corner, **common)),
                                    ("sg13_hv_pmos", devices.miller_sweep("sg13_hv_pmos", corner, **common))]
    sweeps = [sweep for part in plan.values() for _, sweep in part]
    made, _ = devices.simulate_all(sweeps, build, workers=workers)
    made = iter(made)
    found = {}
    for key, part in plan.items():
        channel, miller = next(made), next(made)
        sweep = part[0][1]
        width = FINGER_MAX_UM["hv"] if key[0] == "refill" else FINGER_MAX_UM[key[0]]
        found[key] = devices.device_tables(channel, miller, sweep.device, sweep.corner, width, 1)
    return found


def per_um(table, volts):
    return table.gate_charge_c_per_um(volts, 0.0, 0.0, 0.0) / volts


def domains(point, corner_tables, buffer_tables, vin, vout, vdrv):
    """Gate capacitance per um of each domain's switch and buffers at the domain's supply."""
    found = {}
    for name, volts in domain_volts(point.rails, vin, vout, vdrv).items():
        family = "hv" if hv_domain(name, point.rails) else "lv"
        table = corner_tables.switches[devices.geometry(point.switches[name])]
        found[name] = Domain(family, volts, per_um(table, volts),
                             per_um(buffer_tables[(family, "nmos")], volts),
                             per_um(buffer_tables[(family, "pmos")], volts))
    return found


def size_point(point, corner_tables, buffer_tables, vin, vin_minimum, vout, vdrv):
    """Drivers, refills and bootstrap units of a design point, from the tables at tt and the refill's
    on-resistance at its corner and the lowest VIN."""
    found = domains(point, corner_tables, buffer_tables, vin, vout, vdrv)
    refill_ohm_um = buffer_tables[("refill", REFILL_CORNER)].on_resistance_ohm_um(vin_minimum, 0.0)
    refill_gate = per_um(buffer_tables[("refill", TABLE_CORNER)], vin)
    unit_pf = corner_tables.bootstrap.capacitance_f(vin) * 1e12
    try:
        return size(point.switches, found, point.bootstraps_pf, unit_pf, refill_ohm_um, refill_gate,
                    point.t_on_ns)
    except DesignError as exception:
        raise DriverError(str(exception)) from None


def estimate(buffer_tables, vin_minimum):
    """The model's bound on drivers that this rule will size, for a search that sizes them after."""
    refill_ohm_um = buffer_tables[("refill", REFILL_CORNER)].on_resistance_ohm_um(vin_minimum, 0.0)
    gate = per_um(buffer_tables[("refill", TABLE_CORNER)], vin_minimum)
    return model.Estimate(OVERHEAD_BUDGET, REFILL_TIME_CONSTANTS, refill_ohm_um * gate,
                          (1 + SELF_LOAD["hv"]) / FRONT_TAPER)
