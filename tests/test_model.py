"""Converter model tests"""

import dataclasses
import math

import numpy as np
import pytest

from eskerpump import design, devices, model, target
from eskerpump.model import ModelError
from conftest import CASES

# Axes of the kit's sg13_hv_nmos sweeps
VOLTS = np.round(np.arange(67) * 0.05, 9)
BODIES = np.round(np.arange(13) * 0.25, 9)
RESISTANCE_OHM_UM = 1714.0
GATE_F_PER_UM = 2.0e-15
MILLER_F_PER_UM = 0.5e-15
DRAIN_F_PER_UM = 1.0e-15
SOURCE_F_PER_UM = 1.5e-15
MIM_F_PER_UM2 = 1.5e-15
PARASITICS = model.Parasitics(10e-18, 30e-18, "round values")
SHAPES = model.Outlines((200.0, 100.0), (500.0, 400.0), {name: (30.0, 20.0) for name in model.SWITCHES})
T_ON, T_DEAD = 3e-9, 0.4e-9
FLYING_F = 2 * 65.83**2 * MIM_F_PER_UM2
OUTPUT_F = 24 * 74.54**2 * MIM_F_PER_UM2


def tables(resistance_ohm_um=RESISTANCE_OHM_UM):
    """Corner tables of straight lines: on-resistance flat or given against VGS, and gate, Miller and
    junction charge linear in voltage."""
    rows = np.ones((len(BODIES), 1))
    switch = devices.Tables("sg13_hv_nmos", "hand", 120.0, 6, VOLTS, BODIES, VOLTS,
                            rows * np.broadcast_to(resistance_ohm_um, len(VOLTS)), rows * GATE_F_PER_UM * VOLTS,
                            np.zeros(len(BODIES)), rows * MILLER_F_PER_UM * VOLTS)
    junction = devices.Junction("sg13_hv_nmos", "hand", 120.0, 6, VOLTS,
                                DRAIN_F_PER_UM * VOLTS, SOURCE_F_PER_UM * VOLTS)
    return devices.CornerTables("hand", {(120.0, 6, 0.45): switch}, {(120.0, 6, 0.45): junction},
                                devices.Mim("hand", MIM_F_PER_UM2, 0.0), {})


def reference_output(vin, load, t_on, t_off, r_a, r_b, flying, c_out):
    """Mean VOUT, VOUT at the end of t_ON and at the end of t_OFF, by a Taylor series of the
    augmented system, a second calculation beside the model's eigenvalue form."""
    system = np.array([
        [-1 / (r_a * flying), 0, -1 / (r_a * flying), vin / (r_a * flying)],
        [0, -1 / (r_b * flying), 1 / (r_b * flying), 0],
        [-1 / (r_a * c_out), 1 / (r_b * c_out), -1 / (r_a * c_out) - 1 / (r_b * c_out),
         vin / (r_a * c_out) - load / c_out],
        [0, 0, 0, 0],
    ])
    augmented = np.zeros((8, 8))
    augmented[:4, :4] = system * t_on
    augmented[4:, :4] = np.eye(4) * t_on
    squarings = 12
    scaled = augmented / 2**squarings
    step, term = np.eye(8), np.eye(8)
    for order in range(1, 20):
        term = term @ scaled / order
        step = step + term
    for _ in range(squarings):
        step = step @ step
    on, integral = step[:4, :4], step[4:, :4]
    hold = np.eye(4)
    hold[2, 3] = -load * t_off / c_out
    half = np.eye(4)[[1, 0, 2, 3]] @ hold @ on
    start = np.append(np.linalg.solve(np.eye(3) - half[:3, :3], half[:3, 3]), 1.0)
    end_on = (on @ start)[2]
    area = (integral @ start)[2] + t_off * end_on - load * t_off**2 / (2 * c_out)
    return area / (t_on + t_off), end_on, start[2]


def bisect(function, low, high, steps=200):
    """Root of a function that falls through zero between low and high."""
    for _ in range(steps):
        middle = (low + high) / 2
        low, high = (middle, high) if function(middle) > 0 else (low, middle)
    return (low + high) / 2


def gate_charge_f(name, vin, vout):
    """Gate charge per turn-on of one 120 um switch on the straight-line tables."""
    levels = {"s1": (3.6 - vout, vin - vout), "s2": (3.6 - vout, vin - vout), "s3": (vin, vout), "s4": (1.2, vout)}
    on, miller = levels[name]
    return (GATE_F_PER_UM * on + MILLER_F_PER_UM * miller) * 120


def returned_a(vin, vout, t_off):
    """Current of S1's and S2's gate charge into VOUT at the rate that t_OFF sets."""
    return 2 * (gate_charge_f("s1", vin, vout) + gate_charge_f("s2", vin, vout)) / (2 * (T_ON + t_off))


def hand_mean(vin, load, vout, t_off, switch=RESISTANCE_OHM_UM / 120):
    """Mean VOUT of the straight-line tables, the drive of S1 and S2 at vout."""
    return reference_output(vin, load - returned_a(vin, vout, t_off), T_ON, t_off, 2 * switch, 2 * switch,
                            FLYING_F, OUTPUT_F)[0]


def full_resistance(r_a, r_b, flying, vin=2.4, vout=1.0, t_on=T_ON):
    """R_eff,full from the packet that exponential transfer moves per state, at t_OFF = 0."""
    a, b = math.exp(-t_on / (r_a * flying)), math.exp(-t_on / (r_b * flying))
    packet = flying * (vin - 2 * vout) * (1 - a) * (1 - b) / (1 - a * b)
    # two phases move two packets each per period of 2 t_ON
    current = 4 * packet / (2 * t_on)
    return (vin / 2 - vout) / current


def evaluate(*arguments, **options):
    """The model with the plan's ideal drive, which the hand calculations take, unless a drive is given."""
    options.setdefault("drive", model.drives)
    return model.evaluate(*arguments, **options)


@pytest.fixture(scope="module")
def point():
    loaded = design.load(CASES / "designs" / "hand.toml", target.load())
    assert all((switch.width_um, switch.fingers) == (120, 6) for switch in loaded.switches.values())
    assert (loaded.flying.units, loaded.flying.side_um) == (2, 65.83)
    assert (loaded.output.units, loaded.output.side_um) == (24, 74.54)
    assert (loaded.t_on_ns, loaded.t_dead_ns) == (3, 0.4)
    return loaded


def test_drives_at_nominal():
    print("model: plan drive of each switch at VIN 2.4 V, VOUT 1.0 V")
    vp = 2.4 + 1.2
    expected = {
        "s1": ("VP", vp - 1.0, 2.4, 1.4, 1.0, 1.0, 0.5),
        "s2": ("VP", vp - 1.0, 1.0, 1.4, 1.0, 1.0, 0.5),
        "s3": ("VIN", 2.4, 1.0, 1.0, 0.0, 0.0, 0.0),
        "s4": ("VDRV", 1.2, 0.0, 1.0, 0.0, 0.0, 0.0),
    }
    for name, drive in model.drives(2.4, 1.0).items():
        values = (drive.rail, drive.vgs_on, drive.vsb_on, drive.vds_off, drive.vsb_off, drive.returned,
                  drive.recovered)
        print(f"  {name}: {values}")
        assert drive.rail == expected[name][0]
        assert values[1:] == pytest.approx(expected[name][1:], abs=1e-12)


def test_terms_against_hand_calculation(point):
    vin, load, vout = 2.4, 1.0e-3, 1.0
    print(f"model: every term at {vin} V and {load * 1e3} mA against a hand calculation")
    result = evaluate(point, tables(), vin, load, vout, PARASITICS, SHAPES)

    # loop, solved here by bisection of t_OFF on the second calculation of the steady state
    switch = RESISTANCE_OHM_UM / 120
    tau = 2 * switch * FLYING_F
    r_full = full_resistance(2 * switch, 2 * switch, FLYING_F)
    t_off = bisect(lambda trial: hand_mean(vin, load, vout, trial) - vout, T_DEAD, 1e-6)
    rate = 1 / (2 * (T_ON + t_off))
    returned = returned_a(vin, vout, t_off)
    _, _, low = reference_output(vin, load - returned, T_ON, t_off, 2 * switch, 2 * switch, FLYING_F, OUTPUT_F)
    dead = hand_mean(vin, load, vout, T_DEAD)

    # gate charge at the rail
    charges = {
        "s1": (GATE_F_PER_UM * (3.6 - vout) + MILLER_F_PER_UM * (vin - vout)) * 120,
        "s2": (GATE_F_PER_UM * (3.6 - vout) + MILLER_F_PER_UM * (vin - vout)) * 120,
        "s3": (GATE_F_PER_UM * vin + MILLER_F_PER_UM * vout) * 120,
        "s4": (GATE_F_PER_UM * 1.2 + MILLER_F_PER_UM * vout) * 120,
    }

    # Find the ripple peak where the two phases deliver at the load current. The packets carry
    # the half period's load less S2's gate charge, on a step of half S2's gate charge.
    a = math.exp(-T_ON / tau)
    packet = (load * (T_ON + t_off) - charges["s2"]) / 2
    step = 0.5 * charges["s2"]
    peak = tau * math.log(2 * packet / (tau * (1 - a) * load))
    ripple = (step + 2 * packet * (1 - math.exp(-peak / tau)) / (1 - a) - load * peak) / OUTPUT_F
    costs = {"s1": 2.0 - 0.5, "s2": 2.0 - 0.5, "s3": 1.0, "s4": 1.0}
    gate = {name: 2 * charges[name] * rate * vin * costs[name] for name in charges}

    # junctions and bottom plate
    top = (SOURCE_F_PER_UM + DRAIN_F_PER_UM) * (vin - vout) * 120
    bottom = 2 * DRAIN_F_PER_UM * vout * 120
    plate = 10e-18 * 200 * 100 + 30e-18 * 2 * (200 + 100)
    p_junction = rate * vin * (top + bottom)
    p_bottom = rate * vin * plate * vout
    p_in = vin * load / 2 + sum(gate.values()) + p_junction + p_bottom + 0.1e-3

    expected = {
        "c_flying_pf": FLYING_F * 1e12,
        "c_output_pf": OUTPUT_F * 1e12,
        **{f"r_{name}_ohm": switch for name in model.SWITCHES},
        "tau_a_ns": tau * 1e9,
        "tau_b_ns": tau * 1e9,
        "r_ssl_full_ohm": T_ON / (2 * 2 * FLYING_F),
        "r_fsl_full_ohm": 4 * switch / 4,
        "r_full_ohm": r_full,
        "r_dead_ohm": (vin / 2 - dead) / load,
        "t_off_ns": t_off * 1e9,
        "on_floor": 0.0,
        "vout_v": vout,
        "vout_low_v": low,
        "i_return_ua": returned * 1e6,
        "r_eff_ohm": (vin / 2 - vout) / load,
        "r_ssl_ohm": (T_ON + t_off) / (2 * 2 * FLYING_F),
        "r_fsl_ohm": (1 + t_off / T_ON) * switch,
        "rate_mhz": rate * 1e-6,
        "q_turn_on_pc": step * 1e12,
        "ripple_mv": ripple * 1e3,
        **{f"q_{name}_pc": charges[name] * 1e12 for name in charges},
        "p_conduction_uw": load * (vin / 2 - vout) * 1e6,
        **{f"p_gate_{name}_uw": gate[name] * 1e6 for name in gate},
        "p_junction_uw": p_junction * 1e6,
        "p_bottom_plate_uw": p_bottom * 1e6,
        "p_control_uw": 100.0,
        "p_out_uw": vout * load * 1e6,
        "p_in_uw": p_in * 1e6,
        "efficiency_pct": 100 * vout * load / p_in,
        # The ideal rails neither droop nor pump, and carry no bootstrap wells
        "p_pump_uw": 0.0,
        "p_bootstrap_plate_uw": 0.0,
        "v_s1_drive_v": 3.6 - vout,
        "v_s2_drive_v": 3.6 - vout,
        "v_s3_drive_v": vin,
        "v_s4_drive_v": 1.2,
        "droop_s1_mv": 0.0,
        "droop_s3_mv": 0.0,
        # A point without drivers has no driver charge and no refill switch
        **{f"q_driver_{name}_pc": 0.0 for name in charges},
        **{f"p_driver_{name}_uw": 0.0 for name in charges},
        "refill_drop_s1_mv": 0.0,
        "refill_drop_s3_mv": 0.0,
        "wide_on": 0.0,
    }
    assert set(result.terms) == set(expected)
    for name, value in expected.items():
        print(f"  {name}: model {result.terms[name]:.6g}, hand {value:.6g}")
        assert result.terms[name] == pytest.approx(value, rel=1e-3), name


def test_combined_tends_to_each_limit():
    print("model: R_eff,full against the slow and fast limits and the packet calculation")
    r_a, r_b = 10.0, 30.0
    # low switch resistance, tau far below t_ON
    small = model.combined_full(T_ON / (4 * FLYING_F), (0.01 + 0.03) / 4, 0.25, T_ON, FLYING_F)
    print(f"  tau << t_ON: {small:.5g} ohm, slow limit {T_ON / (4 * FLYING_F):.5g} ohm")
    assert small == pytest.approx(T_ON / (4 * FLYING_F), rel=0.01)
    huge = 1e-6
    large = model.combined_full(T_ON / (4 * huge), (r_a + r_b) / 4, 0.25, T_ON, huge)
    print(f"  Cf 1 uF: {large:.5g} ohm, fast limit {(r_a + r_b) / 4:.5g} ohm")
    assert large == pytest.approx((r_a + r_b) / 4, rel=0.01)
    between = model.combined_full(T_ON / (4 * 100e-12), (r_a + r_b) / 4, 0.25, T_ON, 100e-12)
    print(f"  tau 1 and 3 ns: {between:.5g} ohm, packet {full_resistance(r_a, r_b, 100e-12):.5g} ohm")
    assert between == pytest.approx(full_resistance(r_a, r_b, 100e-12), rel=1e-9)


def test_ripple_slow_limit(point):
    vin, load, vout = 2.4, 1.0e-3, 1.0
    print("model: ripple with 1 ohm um switches against the half period's charge less half of S2's, on Cout")
    result = evaluate(point, tables(1.0), vin, load, vout, PARASITICS, SHAPES)
    # Settled packets land at the start of t_ON, so the peak holds all the charge that the
    # channels carry in a half period and the step, half of S2's gate charge
    t_off = bisect(lambda trial: hand_mean(vin, load, vout, trial, switch=1.0 / 120) - vout, T_DEAD, 1e-6)
    slow = (load * (T_ON + t_off) - 0.5 * gate_charge_f("s2", vin, vout)) / OUTPUT_F
    print(f"  {result.terms['ripple_mv']:.5g} mV, by hand {slow * 1e3:.5g} mV")
    assert result.terms["ripple_mv"] == pytest.approx(slow * 1e3, rel=0.01)


STEADY_CASES = [
    # design point, partly settled
    (2.4, 1e-3, 3e-9, 7.3e-9, 32.7, 53.4, 13e-12, 200e-12),
    # fast limit
    (2.4, 1e-3, 3e-9, 1e-9, 300.0, 500.0, 30e-12, 200e-12),
    # slow limit, large Cout
    (2.4, 1e-3, 3e-9, 1e-9, 1.0, 1.0, 6e-12, 2e-9),
    # equal states, so two eigenvalues meet
    (2.4, 1e-3, 3e-9, 2e-9, 40.0, 40.0, 13e-12, 13e-12),
    # more gate current returned than the load draws
    (2.4, -1e-4, 3e-9, 100e-9, 30.0, 50.0, 13e-12, 200e-12),
]


@pytest.mark.parametrize("case", STEADY_CASES)
def test_steady_state_against_second_calculation(case):
    print(f"model: steady state {case} against a Taylor series of the augmented system")
    found = model.steady_state(*case)
    mean, end_on, low = reference_output(*case)
    print(f"  mean {found.mean:.9f} against {mean:.9f} V")
    assert (found.mean, found.end_on, found.low) == pytest.approx((mean, end_on, low), abs=1e-7)


def test_steady_state_slow_limit_by_hand():
    vin, load, t_on, t_off, flying, c_out = 2.4, 1e-3, 3e-9, 7e-9, 13e-12, 200e-12
    print("model: slow-limit steady state against charge balance and the linear droop of t_OFF")
    found = model.steady_state(vin, load, t_on, t_off, 0.01, 0.01, flying, c_out)
    # each half period the two flying capacitors hand VOUT 2 Cf (VIN - 2 VOUT) at the end of t_ON
    assert found.end_on == pytest.approx(vin / 2 - load * (t_on + t_off) / (4 * flying), abs=2e-6)
    assert found.low == pytest.approx(found.end_on - load * t_off / c_out, abs=1e-9)
    assert found.mean < found.end_on


def test_steady_state_tends_to_the_off_time_relation():
    vin, load, t_on, t_off, r_a, r_b, flying = 2.4, 1e-3, 3e-9, 5e-9, 30.0, 50.0, 13e-12
    print("model: with Cout of 1 mF the mean output follows (1 + t_OFF/t_ON) R_eff,full")
    found = model.steady_state(vin, load, t_on, t_off, r_a, r_b, flying, 1e-3)
    r_full = model.combined_full(model.ssl_full(t_on, flying), model.fsl_full(r_a, r_b), r_a / (r_a + r_b), t_on, flying)
    relation = model.scaled(r_full, t_on, t_off)
    print(f"  {(vin / 2 - found.mean) / load:.6g} ohm against {relation:.6g} ohm")
    assert (vin / 2 - found.mean) / load == pytest.approx(relation, rel=1e-3)


@pytest.mark.parametrize("values", [(2.4, 1e-3, 3e-9, 1e-9, 0.0, 50.0, 13e-12, 200e-12),
                                    (2.4, 1e-3, 3e-9, -1e-9, 30.0, 50.0, 13e-12, 200e-12),
                                    (2.4, math.nan, 3e-9, 1e-9, 30.0, 50.0, 13e-12, 200e-12),
                                    (2.4, 1e-3, 3e-9, 1e-9, 30.0, math.inf, 13e-12, 200e-12)])
def test_steady_state_refuses(values):
    print(f"model: steady state of {values} is refused")
    with pytest.raises(ModelError):
        model.steady_state(*values)


@pytest.mark.parametrize("offset", [1e-3, -1e-3])
def test_root_just_inside_each_end(offset):
    print(f"model: root of x - 0.5 {offset:+g} falling through zero")
    found = model.root(lambda x: 0.5 + offset - x, 0.0, 1.0, 1e-12, "case")
    assert found == pytest.approx(0.5 + offset, abs=1e-12)


def test_root_refuses_a_bracket_without_a_root():
    with pytest.raises(ModelError, match="no root between"):
        model.root(lambda x: 1.0 + x, 0.0, 1.0, 1e-12, "case")
    with pytest.raises(ModelError, match="no root between"):
        model.root(lambda x: x - 0.5, 0.0, 1.0, 1e-12, "case")


@pytest.mark.parametrize("step_ps,floor", [(1, False), (-1, True)])
def test_evaluate_at_the_floor(point, step_ps, floor):
    vin, vout = 2.4, 1.0
    wanted = T_DEAD + step_ps * 1e-12
    # Find the load whose loop solution lies 1 ps from t_DEAD
    load = bisect(lambda trial: hand_mean(vin, trial, vout, wanted) - vout, 0.1e-3, 10e-3)
    print(f"model: evaluate at {load * 1e3:.6g} mA, solution t_DEAD {step_ps:+d} ps")
    terms = evaluate(point, tables(), vin, load, vout, PARASITICS, SHAPES).terms
    print(f"  t_OFF {terms['t_off_ns']:.6g} ns, VOUT {terms['vout_v']:.7g} V, on_floor {terms['on_floor']}")
    if floor:
        reached = bisect(lambda trial: hand_mean(vin, load, trial, T_DEAD) - trial, 0.5, vout)
        assert terms["on_floor"] == 1.0
        assert terms["t_off_ns"] == pytest.approx(0.4, rel=1e-12)
        assert terms["vout_v"] < vout - 1e-5
        assert terms["vout_v"] == pytest.approx(reached, abs=1e-6)
    else:
        assert terms["on_floor"] == 0.0
        assert terms["t_off_ns"] == pytest.approx(0.401, rel=1e-6)
        assert terms["vout_v"] == vout


def test_fixed_t_off_against_hand(point):
    vin, load, t_off = 2.4, 1e-3, 5e-9
    print("model: open loop at t_OFF 5 ns, VOUT where the stage puts it")
    terms = evaluate(point, tables(), vin, load, 1.0, PARASITICS, SHAPES, t_off=t_off).terms
    reached = bisect(lambda trial: hand_mean(vin, load, trial, t_off) - trial, 0.5, vin / 2)
    assert terms["t_off_ns"] == pytest.approx(5.0)
    assert terms["vout_v"] == pytest.approx(reached, abs=1e-6)
    assert terms["r_eff_ohm"] == pytest.approx((vin / 2 - reached) / load, rel=1e-4)


def test_fixed_t_off_refused(point):
    for value in (-1e-9, math.nan):
        with pytest.raises(ModelError, match="t_OFF"):
            evaluate(point, tables(), 2.4, 1e-3, 1.0, PARASITICS, SHAPES, t_off=value)


def test_drive_without_return(point):
    print("model: a drive that returns no gate charge leaves the stage the whole load")
    kept = evaluate(point, tables(), 2.4, 1e-3, 1.0, PARASITICS, SHAPES, t_off=5e-9).terms

    def plain(vin, vout):
        return {name: dataclasses.replace(drive, returned=0.0) for name, drive in model.drives(vin, vout).items()}

    bare = evaluate(point, tables(), 2.4, 1e-3, 1.0, PARASITICS, SHAPES, t_off=5e-9, drive=plain).terms
    assert bare["i_return_ua"] == 0.0 and kept["i_return_ua"] > 0
    assert bare["vout_v"] < kept["vout_v"]
    assert bare["p_gate_s1_uw"] == pytest.approx(kept["p_gate_s1_uw"] * 2.0 / 1.5, rel=0.02)


@pytest.mark.parametrize("values", [{"ff": 1.0, "ss": 2.0}, {"ss": 2.0, "ff": 1.0}])
def test_worst_picks_the_corner(values):
    print(f"model: worst of {values}")
    assert model.worst(values, "max") == ("ss", 2.0)
    assert model.worst(values, "min") == ("ff", 1.0)


@pytest.mark.parametrize("values,sense", [({}, "max"), ({"ff": 1.0, "ss": math.nan}, "max"),
                                          ({"ff": math.nan, "ss": 1.0}, "min"), ({"ff": 1.0}, "mean")])
def test_worst_refuses(values, sense):
    print(f"model: worst of {values} by {sense!r} is refused")
    with pytest.raises(ModelError):
        model.worst(values, sense)


def test_read_parasitics_from_the_kit():
    parasitics = model.read_parasitics()
    print(f"model: Metal5 {parasitics.area_f_per_um2:.4g} F/um2, {parasitics.edge_f_per_um:.4g} F/um "
          f"from {parasitics.source}")
    assert parasitics.area_f_per_um2 > 0 and parasitics.edge_f_per_um > 0
    assert parasitics.source.endswith("ihp-sg13g2-extract.tech")


@pytest.mark.parametrize("name,message", [
    ("no_metal5.tech", "no defaultareacap or defaultperimeter line for Metal5"),
    ("no_metal5_perimeter.tech", "no defaultareacap or defaultperimeter line for Metal5"),
    ("garbled_metal5.tech", "is not a number"),
])
def test_read_parasitics_cases(name, message):
    print(f"model: extraction rules {name}")
    with pytest.raises(ModelError, match=message):
        model.read_parasitics(CASES / "model" / name)


def test_read_parasitics_missing(tmp_path, monkeypatch):
    print("model: extraction rules at a missing path, and without PDK_ROOT")
    with pytest.raises(ModelError, match="no extraction rules at"):
        model.read_parasitics(tmp_path / "absent.tech")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ModelError, match="PDK_ROOT is not set"):
        model.read_parasitics()


def test_vin_outside_the_table(point):
    print("model: VIN 3.5 V asks the on-resistance past the table's 3.3 V")
    with pytest.raises(devices.DeviceError, match="outside the table"):
        evaluate(point, tables(), 3.5, 1.0e-3, 1.0, PARASITICS, SHAPES)


def test_garbled_resistance(point):
    print("model: an on-resistance table of nan")
    with pytest.raises(ModelError, match="must be positive numbers"):
        evaluate(point, tables(math.nan), 2.4, 1.0e-3, 1.0, PARASITICS, SHAPES)


def test_switch_off_in_the_table(point):
    print("model: S4 off at its 1.2 V drive, an on-resistance of inf as device_tables writes it")
    corner = tables(np.where(VOLTS < 1.25, math.inf, RESISTANCE_OHM_UM))
    with pytest.raises(ModelError, match="must be positive numbers"):
        evaluate(point, corner, 2.4, 1.0e-3, 1.0, PARASITICS, SHAPES)


def test_floor_resistances_at_the_output_reached(point):
    print("model: on the floor, the resistances at the VOUT reached, with S1 and S2 steep in VGS")
    # 40000 ohm um up to VGS 2.55 V and 1714 ohm um from 2.65 V, and 1.5 mA, so that the floor's
    # VOUT lands where S1's resistance moves steeply with it
    corner = tables(np.interp(VOLTS, [2.55, 2.65], [40000.0, 1714.0]))
    terms = evaluate(point, corner, 2.4, 1.5e-3, 1.0, PARASITICS, SHAPES).terms
    drive = 3.6 - terms["vout_v"]
    table = np.interp(drive, [2.55, 2.65], [40000.0, 1714.0]) / 120
    print(f"  VOUT {terms['vout_v']:.5f} V, on_floor {terms['on_floor']}, S1 {terms['r_s1_ohm']:.2f} ohm, "
          f"table at VGS {drive:.4f} V {table:.2f} ohm")
    assert terms["on_floor"] == 1.0
    assert terms["r_s1_ohm"] == pytest.approx(table, rel=1e-3)


def test_operating_points_from_the_specification():
    points = model.operating_points()
    print(f"model: operating points {points}")
    assert points == (
        ("vout_light", 2.2, 0.1e-3),
        ("vout_light", 2.6, 0.1e-3),
        ("vout_heavy, ripple", 2.2, 1.5e-3),
        ("vout_heavy, ripple", 2.6, 1.5e-3),
        ("efficiency", 2.4, 1.0e-3),
        ("efficiency_light", 2.4, 0.1e-3),
    )


@pytest.mark.parametrize("name,message", [
    ("garbled_iload.toml", "'1x' is not a number"),
    ("no_load_rows.toml", "no load-bench rows"),
    ("absent.toml", "file not found"),
])
def test_operating_points_refused(name, message):
    print(f"model: operating points from {name}")
    with pytest.raises(ModelError, match=message):
        model.operating_points(CASES / "model" / name)


# where gate charge ends

@pytest.mark.parametrize("rail, into_vout, expected", [
    ("VP", True, 1.0), ("VIN", True, 1.0), ("VDRV", True, 1.0), ("VQ", True, 0.0),
    ("VP", False, 0.0), ("VQ", False, 0.0),
])
def test_return_by_rail_reference(rail, into_vout, expected):
    print(f"model: gate charge from {rail}, let go {'into VOUT' if into_vout else 'elsewhere'}")
    assert model.returned(rail, into_vout) == expected


def test_unknown_rail_refused():
    with pytest.raises(ModelError, match="unknown rail 'VX'"):
        model.returned("VX", True)


def test_floating_rail_costs_one_and_returns_nothing(point):
    print("model: S1 and S2 on VQ, which floats on VOUT")
    vin, load, t_off = 2.4, 1e-3, 5e-9

    def floating(vin, vout):
        levels = model.drives(vin, vout)
        for name in ("s1", "s2"):
            levels[name] = dataclasses.replace(levels[name], rail="VQ", returned=model.returned("VQ", True))
        return levels

    terms = evaluate(point, tables(), vin, load, 1.0, PARASITICS, SHAPES, t_off=t_off, drive=floating).terms
    rate = 1 / (2 * (T_ON + t_off))
    assert terms["i_return_ua"] == 0.0
    charge = gate_charge_f("s2", vin, terms["vout_v"])
    assert terms["p_gate_s2_uw"] == pytest.approx(2 * charge * rate * vin * 1e6, rel=1e-6)


# outputs above VIN/2 and refusals

def test_return_above_the_load_lifts_vout_past_half_vin(point):
    vin, load, t_off = 2.4, 0.05e-3, 0.1e-9
    print(f"model: {load * 1e3:g} mA at t_OFF {t_off * 1e9:g} ns, where the returned gate current exceeds the load")
    terms = evaluate(point, tables(), vin, load, 1.0, PARASITICS, SHAPES, t_off=t_off).terms
    assert terms["i_return_ua"] > load * 1e6
    reached = bisect(lambda trial: hand_mean(vin, load, trial, t_off) - trial, vin / 2, vin)
    assert vin / 2 < terms["vout_v"] == pytest.approx(reached, abs=1e-6)


def test_return_beyond_any_output_refused(point):
    print("model: a drive that returns a thousand times its gate charge has no steady state below VIN")

    def flooding(vin, vout):
        return {name: dataclasses.replace(drive, returned=1000 * drive.returned)
                for name, drive in model.drives(vin, vout).items()}

    with pytest.raises(ModelError, match="no steady state below VIN.*exceeds the load"):
        evaluate(point, tables(), 2.4, 1e-3, 1.0, PARASITICS, SHAPES, t_off=1e-9, drive=flooding)


def test_stage_below_the_tables_refused(point):
    print("model: switches of 2 Mohm um at 1.5 mA fall below where the tables hold S1's and S2's drive")
    with pytest.raises(ModelError, match="falls below .* leaves the device tables"):
        evaluate(point, tables(2e6), 2.2, 1.5e-3, 1.0, PARASITICS, SHAPES, t_off=1e-9)


def test_committed_unsolvable_sizing_solves(tmp_path):
    print("model: the sizing that once had no root, at ss_cold with switches three times wider")
    from eskerpump import agreement

    sizing = design.load(CASES / "sizings" / "unsolvable.toml", target.load())
    point = next(found for found in agreement.read_points() if found.name == "unsolvable")
    for kind in ("sizing", "wide"):
        variant = agreement.variant(sizing, kind, point)
        found, _, _ = devices.load(variant, ["ss_cold"], tmp_path / kind, others=False)
        terms = model.evaluate(variant, found["ss_cold"], 2.2, 1.5e-3, 1.0, model.read_parasitics(),
                               model.outlines(variant), t_off=0.8e-9).terms
        print(f"  {kind}: VOUT {terms['vout_v']:.4f} V, returned {terms['i_return_ua']:.0f} uA")
        assert 0.9 < terms["vout_v"] < 1.3
    assert terms["i_return_ua"] > 1500 and terms["vout_v"] > 1.1


def test_turn_on_charge_against_oxide(tmp_path):
    vin, load, t_off = 2.2, 1.5e-3, 1.5e-9
    print("model: S2's charge into VOUT at turn-on, unequal sizing at ff_cold, against the oxide by hand")
    sizing = design.load(CASES / "sizings" / "unequal.toml", target.load())
    found, _, _ = devices.load(sizing, ["ff_cold"], tmp_path, others=False)
    terms = model.evaluate(sizing, found["ff_cold"], vin, load, 1.0, model.read_parasitics(), model.outlines(sizing),
                           t_off=t_off).terms
    # Oxide, overlap and charge length of the kit's sg13g2_hv_nmos PSP card (toxo, lov, dlq),
    # oxide scaled by 0.96 at ff, and the threshold read from its tables at VSB 1 V
    oxide_f_per_m2 = 3.9 * 8.854e-12 / (7.4256e-9 * 0.96)
    overlap_f_per_m = oxide_f_per_m2 * 6.3866e-8
    length_m, width_m, threshold_v = 0.45e-6 - 5.2202e-8, 80e-6, 0.352
    vgs = vin + model.VDRV_V - terms["vout_v"]
    channel = oxide_f_per_m2 * width_m * length_m * (vgs - threshold_v)
    hand = channel / 2 + overlap_f_per_m * width_m * vgs
    print(f"  model {terms['q_turn_on_pc']:.4f} pC, half the channel and one overlap by hand {hand * 1e12:.4f} pC")
    assert terms["q_turn_on_pc"] == pytest.approx(hand * 1e12, rel=0.2)


# rails, bootstraps and pump

PLATE_FRACTION = 0.1


class HandWell:
    """Well charge of a bootstrap that is a fixed part of its capacitance, for hand counts."""

    def plate_charge_c_per_f(self, v_b, low, high):
        return PLATE_FRACTION * (high - low)


def hand_tables():
    found = tables()
    found.bootstrap = HandWell()
    return found


def railed(tmp_path, s2, s1_refill):
    text = (CASES / "designs" / "hand.toml").read_text()
    text = text.replace('s2 = "VP"', f's2 = "{s2}"').replace('s1_refill = "VP"', f's1_refill = "{s1_refill}"')
    path = tmp_path / f"{s2}-{s1_refill}.toml"
    path.write_text(text)
    return design.load(path, target.load())


@pytest.mark.parametrize("s2, s1_refill", [("VP", "VQ"), ("VQ", "VP")])
def test_rails_against_a_hand_count_of_coulombs(tmp_path, s2, s1_refill):
    print(f"model: S2 on {s2}, S1 refilled from {s1_refill}, coulombs counted by hand")
    point = railed(tmp_path, s2, s1_refill)
    vin, load, t_off = 2.4, 1e-3, 5e-9
    terms = model.evaluate(point, hand_tables(), vin, load, 1.0, PARASITICS, SHAPES, t_off=t_off).terms
    rate = 1 / (2 * (T_ON + t_off))
    charge = {name: terms[f"q_{name}_pc"] * 1e-12 for name in model.SWITCHES}
    pumped, floating = ("s2", "s1") if s2 == "VP" else ("s1", "s2")

    # Count what VP's pump costs beyond two coulombs: its well over a swing of VIN, and four
    # switches that settle the pump capacitor in t_ON + t_DEAD
    pump = 10e-12
    width = RESISTANCE_OHM_UM / ((T_ON + T_DEAD) / (4 * pump))
    overhead = pump * PLATE_FRACTION * vin + 4 * width * (GATE_F_PER_UM + MILLER_F_PER_UM) * vin
    assert terms["p_pump_uw"] == pytest.approx(2 * rate * vin * overhead * 1e6, rel=1e-9)

    # The ground-referenced VP returns its gate's charge into VOUT, VQ returns nothing
    assert terms["i_return_ua"] == pytest.approx(2 * rate * charge[pumped] * 1e6, rel=1e-9)
    assert terms[f"p_gate_{pumped}_uw"] == pytest.approx(
        (2 * rate * vin * charge[pumped] * (2.0 - 0.5) + 2 * rate * vin * overhead) * 1e6, rel=1e-9)
    assert terms[f"p_gate_{floating}_uw"] == pytest.approx(2 * rate * vin * charge[floating] * 1e6, rel=1e-9)

    # S3's bootstrap also carries VQ's gate, so it droops by both charges
    bootstrap_s3 = 3e-12
    assert terms["droop_s3_mv"] == pytest.approx((charge["s3"] + charge[floating]) / bootstrap_s3 * 1e3, rel=1e-3)
    assert terms["v_s3_drive_v"] == pytest.approx(vin - (charge["s3"] + charge[floating]) / bootstrap_s3, rel=1e-4)

    # Bootstrap wells ride CT from VOUT to VIN and CB from 0 to VOUT
    vout = terms["vout_v"]
    wells = PLATE_FRACTION * 3e-12 * ((vin - vout) + vout)
    assert terms["p_bootstrap_plate_uw"] == pytest.approx(rate * vin * wells * 1e6, rel=1e-9)


def test_wide_segments_join_on_the_floor(tmp_path):
    text = (CASES / "designs" / "hand.toml").read_text().replace("width = \"120 um\"\n", "width = \"40 um\"\nwide = \"80 um\"\n")
    text = text.replace('t_off_max = "500 ns"', 't_off_max = "500 ns"\nwide_leave = "2 ns"')
    path = tmp_path / "segmented.toml"
    path.write_text(text)
    point = design.load(path, target.load())
    found = hand_tables()
    found.switches[(40.0, 2, 0.45)] = found.switches[(120.0, 6, 0.45)]
    found.switches[(80.0, 4, 0.45)] = found.switches[(120.0, 6, 0.45)]
    found.junctions[(40.0, 2, 0.45)] = found.junctions[(120.0, 6, 0.45)]
    found.junctions[(80.0, 4, 0.45)] = found.junctions[(120.0, 6, 0.45)]
    light = model.evaluate(point, found, 2.4, 0.2e-3, 1.0, PARASITICS, SHAPES).terms
    heavy = model.evaluate(point, found, 2.2, 1.5e-3, 1.0, PARASITICS, SHAPES).terms
    print(f"model: 40 um narrow segments at 0.2 mA, wide {light['wide_on']:g}; at 1.5 mA, 2.2 V, wide {heavy['wide_on']:g}")
    assert light["wide_on"] == 0.0 and light["r_s1_ohm"] == pytest.approx(RESISTANCE_OHM_UM / 40)
    assert heavy["wide_on"] == 1.0 and heavy["r_s1_ohm"] == pytest.approx(RESISTANCE_OHM_UM / 120)
    # The idle wide segments load CT and CB all the same
    assert light["p_junction_uw"] / light["rate_mhz"] == pytest.approx(heavy["p_junction_uw"] / heavy["rate_mhz"]
                                                                       * 2.4 / 2.2 * (1.4 / 1.2), rel=0.2)
