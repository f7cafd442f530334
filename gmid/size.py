#!/usr/bin/env python3
"""Preamplifier and bias sizing by gm/ID."""

import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from extract import read_table  # noqa: E402

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
T_NOMINAL = 300.15
VT = BOLTZMANN * T_NOMINAL / CHARGE

# Targets
GAIN_MIN = 10.0
SETTLE_TAUS = 5
OFFSET_SIGMA_MAX = 4e-3
NOISE_MAX = 0.3e-3
TRIM_STEP = 1.7e-3
TRIM_STEPS_EACH_SIDE = 15.5
HEADROOM_MIN = 0.15
PREAMP_BUDGET = 4.5e-6
BIAS_BUDGET = 2.0e-6

# Operating conditions
VBAT_SS_COLD = 2.6
VIN_COMMON_MODE = 1.1
LATCH_DECISION = 10e-9
DECISION_WINDOW = 125e-9
OUTPUT_LOAD = 40e-15
NOISE_GAMMA = 1.0

# The tables are at tt, 27 C only. VSG of the input pair rises by about 0.11 V
# from tt to ss at -20 C, so 0.15 V is allowed for headroom at ss_cold.
VSG_SS_COLD_ALLOWANCE = 0.15

# Kit mismatch, sigma of one device (V um and um)
MISMATCH = {
    "nmos": {"vth": 7e-3, "beta": 0.5e-2},
    "pmos": {"vth": 4.5e-3, "beta": 0.4e-2},
}

# Currents
TAIL = 4e-6
BIAS_UNIT = 0.25e-6
CORE_UNITS = 2
TAIL_UNITS = 16
DAC_REFERENCE_UNITS = 1
DAC_DIVIDE = 8
DAC_UNITS = 32
LOAD_DIODE_FINGERS = 4
LOAD_CROSS_FINGERS = 3
LOAD_RATIO = LOAD_CROSS_FINGERS / LOAD_DIODE_FINGERS
LEAKER = 0.25e-6

# Preamplifier loads, longest length first. The tables stop at L 1 and 4 um, so L 2 um is
# scaled from the 4 um table. gm/ID 9.9 is where the 0.33 um fingers at L 2 um sit.
LOAD_LENGTHS = (4.0, 2.0)
LOAD_GM_ID = 9.9

# Kit model facts at tt that the tables do not hold. VGS of sg13_hv_nmos at L 1 um
# in weak inversion rises by 0.30 V per volt of VSB near VSB = 0.1 V, and falls by
# 9 mV (DIBL) from VDS 0.6 V to the 2 V that the 8x device sees.
BODY_FACTOR = 1.30
DIBL_SHIFT = 0.009

# Start-up, power-down and logic devices of the bias, set in the bias_start bench
# rather than by gm/ID. Every gate here can see the full cell voltage. No sg13_hv
# device here is shorter than 1 um, because shorter ones stall the transient
# through the impact-ionisation model.
SWITCHES = [
    ("bias", "biasok_leaker", 0.30, 100.0, 1, 0,
     f"PMOS on while EN is high, about {LEAKER * 1e6:.2f} uA at tt, BIASOK rises above about half the core current"),
    ("bias", "biasok_hold", 0.50, 1.0, 1, 0, "PMOS holds NOK high while EN is low, so BIASOK has no glitch at EN"),
    ("bias", "biasok_cap", 6.50, 6.50, 1, 0,
     "cap_cmim 63 fF from NOK to VBAT, keeps NOK high through a cell ramp against the leaker's channel charge"),
    ("bias", "startup", 0.30, 4.0, 1, 0, "NMOS pulls VBP down while NOK is high, off once the core conducts"),
    ("bias", "startup_enable", 0.50, 1.0, 1, 0, "NMOS in series with the start-up, off while EN is low"),
    ("bias", "powerdown_vbp", 0.50, 1.0, 1, 0, "PMOS pulls VBP to VBAT while EN is low"),
    ("bias", "powerdown_vbn", 0.50, 1.0, 1, 0, "NMOS grounds VBN while EN is low"),
    ("bias", "logic_pmos", 1.00, 1.0, 1, 0, "EN inverter and BIASOK NOR"),
    ("bias", "logic_nmos", 0.50, 1.0, 1, 0, "EN inverter and BIASOK NOR"),
]

# Poly resistor (kit rppd)
RPPD_SHEET = 260.0
RPPD_WIDTH = 0.5
RPPD_SEGMENTS = 10
RPPD_BEND = 1.081 * (RPPD_WIDTH + 0.006) + 0.18


class SizingError(RuntimeError):
    pass


def load_tables(folder):
    """Return {(kind, L in um): table} from gmid/tables."""
    tables = {}
    for path in sorted(pathlib.Path(folder).glob("sg13_hv_*_l*.csv")):
        kind, length = path.stem.split("_")[2:4]
        tables[(kind, float(length[1:].replace("p", ".")))] = read_table(path)
    if not tables:
        raise SizingError(f"no tables in {folder}, run 'make gmid'")
    return tables


def at_gm_id(table, gm_id):
    """Return the operating point where gm/ID falls to gm_id above the weak-inversion peak."""
    peak = int(np.argmax(table["gm_id_per_v"]))
    falling = table["gm_id_per_v"][peak:]
    if not falling[-1] < gm_id < falling[0]:
        raise SizingError(f"gm/ID {gm_id} outside {falling[-1]:.2f} to {falling[0]:.2f}")

    # Interpolate on the falling branch, which np.interp needs rising
    order = slice(None, None, -1)
    point = {name: float(np.interp(gm_id, falling[order], column[peak:][order]))
             for name, column in table.items()}
    point["gm_id_per_v"] = gm_id
    return point


def at_density(table, density):
    """Return the operating point at a current density in uA/um."""
    current = table["id_w_ua_per_um"]
    if not current[0] < density < current[-1]:
        raise SizingError(f"ID/W {density} outside the table")
    logs = np.log(current)
    return {name: float(np.interp(math.log(density), logs, column)) for name, column in table.items()}


def at_length(tables, kind, length, gm_id):
    """Return the operating point at gm_id for a length, from its table or from the next longer one.

    Between two long lengths at fixed gm/ID, ID/W scales as 1/L, fT as 1/L^2 and gm*ro as L,
    so a length between the tables is scaled from the longer one.
    """
    if (kind, length) in tables:
        return at_gm_id(tables[(kind, length)], gm_id)
    longer = sorted(tabled for tabled_kind, tabled in tables if tabled_kind == kind and tabled > length)
    if not longer:
        raise SizingError(f"no {kind} table at L {length} um or longer")
    point = at_gm_id(tables[(kind, longer[0])], gm_id)
    scale = longer[0] / length
    point["id_w_ua_per_um"] *= scale
    point["ft_hz"] *= scale ** 2
    point["gm_ro"] /= scale
    return point


def vth_sigma(kind, width, length):
    return MISMATCH[kind]["vth"] / math.sqrt(width * length)


def current_sigma(kind, width, length, gm_id):
    """Relative current sigma of one device."""
    beta = MISMATCH[kind]["beta"] / math.sqrt(width * length)
    return math.hypot(gm_id * vth_sigma(kind, width, length), beta)


def snap(width, grid=0.05):
    return round(max(grid, round(width / grid) * grid), 3)


def report(message):
    print(f"size: {message}")


def size_preamp(tables, unit, devices):
    """Size the input pair, the loads, the tail and the trim DAC unit.

    The steps follow sections 3.1 and 3.2 of "From simulation curves to circuit
    design: the gm/Id method in the optimization of amplifier bias points"
    (translated title): gm/ID from the gain and the step, then W from ID/W.
    """
    report("preamplifier")
    side = TAIL / 2

    # Pick the input pair gm/ID from the trim step
    # One LSB moves one unit from one output to the other, so the step is 2 Iu / gm.
    unit_current = BIAS_UNIT * DAC_REFERENCE_UNITS / DAC_DIVIDE
    gm_in = 2 * unit_current / TRIM_STEP
    pair_gm_id = gm_in / side
    pair = at_gm_id(tables[("pmos", 1.0)], pair_gm_id)
    pair_width = snap(side / pair["id_w_ua_per_um"] * 1e6)
    pair_length = 1.0
    pair_fingers = 4
    report(f"  input pair gm/ID {pair_gm_id:.1f}, gm {gm_in * 1e6:.1f} uS, W {pair_width} um")

    # Split the load between diode and cross-coupled pair for the gain
    sink_mid = DAC_UNITS / 2 * unit_current
    load_current = side - sink_mid
    diode_current = load_current / (1 + LOAD_RATIO)
    cross_current = load_current - diode_current
    gm_diode = LOAD_GM_ID * diode_current
    gm_cross = LOAD_GM_ID * cross_current

    # Take the longest load whose outputs settle within one decision window
    # Each output carries the gates of one diode and one cross-coupled device.
    for load_length in LOAD_LENGTHS:
        load = at_length(tables, "nmos", load_length, LOAD_GM_ID)
        gds_total = gm_in / pair["gm_ro"] + (gm_diode + gm_cross) / load["gm_ro"]
        gain = gm_in / (gm_diode - gm_cross + gds_total)
        load_gates = (gm_diode + gm_cross) / (2 * math.pi * load["ft_hz"])
        settle = gain * (OUTPUT_LOAD + load_gates) / gm_in
        report(f"  loads at L {load_length} um: gates {load_gates * 1e15:.0f} fF, output tau {settle * 1e9:.1f} ns")
        if SETTLE_TAUS * settle <= DECISION_WINDOW:
            break
    else:
        raise SizingError(f"preamplifier settles in {SETTLE_TAUS * settle * 1e9:.0f} ns at every load length, "
                          f"window {DECISION_WINDOW * 1e9:.0f} ns")
    pole = 1 / (2 * math.pi * settle)
    load_finger = snap(diode_current / load["id_w_ua_per_um"] * 1e6 / LOAD_DIODE_FINGERS, 0.01)
    diode_width = load_finger * LOAD_DIODE_FINGERS
    cross_width = load_finger * LOAD_CROSS_FINGERS
    report(f"  loads gm/ID {LOAD_GM_ID}, diode {diode_current * 1e6:.2f} uA, cross {cross_current * 1e6:.2f} uA, "
           f"finger {load_finger} um, gain {gain:.1f}, output pole {pole / 1e6:.1f} MHz")
    if gain < GAIN_MIN:
        raise SizingError(f"gain {gain:.1f} below {GAIN_MIN}")

    # Size the trim DAC unit
    # Units sink tens of nA, so they are longer than the longest table. The long-channel
    # density scales as 1/L at fixed gm/ID, which sets L for a fixed narrow W.
    dac_gm_id = 14.0
    dac_table = at_gm_id(tables[("nmos", 4.0)], dac_gm_id)
    dac_width = 0.5
    dac_length = round(4.0 * dac_table["id_w_ua_per_um"] * 1e-6 * dac_width / unit_current, 1)
    dac_sigma = current_sigma("nmos", dac_width, dac_length, dac_gm_id)

    # Add up the offset before calibration
    pair_term = 2 * (vth_sigma("pmos", pair_width, pair_length) ** 2
                     + (MISMATCH["pmos"]["beta"] / math.sqrt(pair_width * pair_length) / pair_gm_id) ** 2)
    diode_term = 2 * (gm_diode / gm_in) ** 2 * (
        vth_sigma("nmos", diode_width, load_length) ** 2
        + (MISMATCH["nmos"]["beta"] / math.sqrt(diode_width * load_length) / LOAD_GM_ID) ** 2)
    cross_term = 2 * (gm_cross / gm_in) ** 2 * (
        vth_sigma("nmos", cross_width, load_length) ** 2
        + (MISMATCH["nmos"]["beta"] / math.sqrt(cross_width * load_length) / LOAD_GM_ID) ** 2)
    dac_term = (math.sqrt(DAC_UNITS) * dac_sigma * unit_current / gm_in) ** 2
    offset = math.sqrt(pair_term + diode_term + cross_term + dac_term)
    report(f"  offset sigma {offset * 1e3:.2f} mV (pair {math.sqrt(pair_term) * 1e3:.2f}, "
           f"loads {math.sqrt(diode_term + cross_term) * 1e3:.2f}, DAC {math.sqrt(dac_term) * 1e3:.2f})")
    if offset > OFFSET_SIGMA_MAX:
        raise SizingError(f"offset sigma {offset * 1e3:.2f} mV above {OFFSET_SIGMA_MAX * 1e3} mV")

    # Estimate the thermal noise over the latch bandwidth
    # A latch that integrates for its decision time T has a noise bandwidth of 1/(2T).
    # The preamplifier pole usually cuts it further, so this is an upper estimate.
    latch_bandwidth = 1 / (2 * LATCH_DECISION)
    density = 2 * 4 * BOLTZMANN * T_NOMINAL * NOISE_GAMMA / gm_in * (1 + (gm_diode + gm_cross) / gm_in)
    noise = math.sqrt(density * latch_bandwidth)
    report(f"  noise {noise * 1e3:.3f} mV rms over {latch_bandwidth / 1e6:.0f} MHz")
    if noise > NOISE_MAX:
        raise SizingError(f"noise {noise * 1e3:.3f} mV above {NOISE_MAX * 1e3} mV")

    # Check the tail headroom at ss_cold
    headroom = VBAT_SS_COLD - VIN_COMMON_MODE - (pair["vgs_v"] + VSG_SS_COLD_ALLOWANCE)
    report(f"  tail headroom at ss_cold {headroom * 1e3:.0f} mV")
    if headroom < HEADROOM_MIN:
        raise SizingError(f"tail headroom {headroom * 1e3:.0f} mV below {HEADROOM_MIN * 1e3:.0f} mV")

    # Check the supply current
    preamp_current = TAIL + DAC_REFERENCE_UNITS * BIAS_UNIT
    if preamp_current > PREAMP_BUDGET:
        raise SizingError(f"preamplifier {preamp_current * 1e6:.2f} uA above budget")

    trim_range = TRIM_STEPS_EACH_SIDE * TRIM_STEP
    devices += [
        ("preamp", "input_pair", pair_width, pair_length, pair_fingers, pair_gm_id,
         f"PMOS pair, 2 uA each, step {TRIM_STEP * 1e3:.1f} mV, range +/-{trim_range * 1e3:.1f} mV, "
         f"offset sigma {offset * 1e3:.2f} mV, noise {noise * 1e3:.2f} mV rms, VSG {pair['vgs_v']:.2f} V"),
        ("preamp", "load_diode", diode_width, load_length, LOAD_DIODE_FINGERS, LOAD_GM_ID,
         f"NMOS diode, {diode_current * 1e6:.2f} uA at mid-code, gain {gain:.1f}, "
         f"L for a {pole / 1e6:.1f} MHz output pole with the loads' gates"),
        ("preamp", "load_cross", cross_width, load_length, LOAD_CROSS_FINGERS, LOAD_GM_ID,
         f"NMOS cross-coupled, {LOAD_CROSS_FINGERS} of {LOAD_DIODE_FINGERS} diode fingers, {cross_current * 1e6:.2f} uA"),
        ("preamp", "tail", snap(unit["width"] * TAIL_UNITS), unit["length"], TAIL_UNITS, unit["gm_id"],
         f"PMOS from VBP, {TAIL_UNITS} bias units, {TAIL * 1e6:.1f} uA, headroom {headroom * 1e3:.0f} mV at ss_cold"),
        ("preamp", "dac_reference_pmos", snap(unit["width"] * DAC_REFERENCE_UNITS), unit["length"],
         DAC_REFERENCE_UNITS, unit["gm_id"],
         f"PMOS from VBP, {BIAS_UNIT * DAC_REFERENCE_UNITS * 1e6:.2f} uA into the DAC reference diode"),
        ("preamp", "dac_reference_nmos", dac_width * DAC_DIVIDE, dac_length, DAC_DIVIDE, dac_gm_id,
         f"NMOS diode, {DAC_DIVIDE} DAC units"),
        ("preamp", "dac_unit", dac_width, dac_length, 1, dac_gm_id,
         f"NMOS sink Iu {unit_current * 1e9:.2f} nA, bit k is 2^k units plus one fixed unit, "
         f"unit current sigma {dac_sigma * 100:.1f} %"),
    ]


def size_bias(tables, devices):
    """Size the beta multiplier, its start-up and BIASOK.

    The VGS points come from the same tables, as in section 3.3 of the reference
    named in size_preamp.
    """
    report("bias")
    core = BIAS_UNIT * CORE_UNITS

    # Size the VBP unit
    # Strong enough inversion that the tail copies it within a few per cent.
    unit_gm_id = 8.0
    unit_length = 4.0
    unit = at_gm_id(tables[("pmos", unit_length)], unit_gm_id)
    unit_width = snap(BIAS_UNIT / unit["id_w_ua_per_um"] * 1e6)
    unit_sigma = current_sigma("pmos", unit_width, unit_length, unit_gm_id)
    report(f"  VBP unit W {unit_width} um L {unit_length} um, {BIAS_UNIT * 1e6:.2f} uA, VSG {unit['vgs_v']:.2f} V")

    # Size the NMOS pair in weak inversion
    ratio = 8
    nmos_gm_id = 18.0
    nmos_length = 1.0
    nmos_table = tables[("nmos", nmos_length)]
    one = at_gm_id(nmos_table, nmos_gm_id)
    one_width = snap(core / one["id_w_ua_per_um"] * 1e6)
    many = at_density(nmos_table, core / (one_width * ratio) * 1e6)

    # Set the resistor from the VGS difference
    # The source of the wide device sits on the resistor above the substrate, so its
    # VGS grows by BODY_FACTOR - 1 times the resistor voltage.
    delta_vgs = one["vgs_v"] - many["vgs_v"] + DIBL_SHIFT
    resistance = delta_vgs / BODY_FACTOR / core
    squares = resistance / RPPD_SHEET
    segment = round((squares * (RPPD_WIDTH + 0.006) - RPPD_BEND * (RPPD_SEGMENTS - 1)) / RPPD_SEGMENTS, 1)
    report(f"  NMOS 1x W {one_width} um, {ratio}x, VGS difference {delta_vgs * 1e3:.0f} mV, "
           f"R {resistance / 1e3:.0f} kohm")

    # Check the supply current
    total = 2 * core + LEAKER
    report(f"  core and start-up {total * 1e6:.2f} uA")
    if total > BIAS_BUDGET:
        raise SizingError(f"bias {total * 1e6:.2f} uA above {BIAS_BUDGET * 1e6} uA")

    devices += [
        ("bias", "vbp_unit", unit_width, unit_length, 1, unit_gm_id,
         f"PMOS unit at VBP carries {BIAS_UNIT * 1e6:.2f} uA at tt (VSG {unit['vgs_v']:.2f} V), "
         f"current sigma {unit_sigma * 100:.1f} %"),
        ("bias", "core_pmos", unit_width * CORE_UNITS, unit_length, CORE_UNITS, unit_gm_id,
         f"PMOS mirror, {CORE_UNITS} units, {core * 1e6:.2f} uA per branch, diode gives VBP"),
        ("bias", "core_nmos_1x", one_width, nmos_length, 1, nmos_gm_id,
         f"NMOS diode, {core * 1e6:.2f} uA, weak inversion for a PTAT current"),
        ("bias", "core_nmos_8x", one_width * ratio, nmos_length, ratio, round(float(many["gm_id_per_v"]), 1),
         f"NMOS {ratio} times the diode, source on the resistor"),
        ("bias", "core_rppd", RPPD_WIDTH, segment, RPPD_SEGMENTS, 0,
         f"rppd {resistance / 1e3:.0f} kohm, {RPPD_SEGMENTS} segments of L_um (b={RPPD_SEGMENTS - 1}), "
         f"VGS difference {delta_vgs * 1e3:.0f} mV (with DIBL) over body factor {BODY_FACTOR}"),
        ("bias", "biasok_sense", one_width, nmos_length, 1, nmos_gm_id,
         f"NMOS copy of the 1x diode, sinks {core * 1e6:.2f} uA against the leaker"),
    ]
    devices += SWITCHES
    return {"width": unit_width, "length": unit_length, "gm_id": unit_gm_id}


def write_sizes(devices, path):
    with open(path, "w") as out:
        out.write("# generated by 'make gmid' from gmid/tables with gmid/size.py, do not edit\n")
        out.write("# W_um is the total width over ng fingers, gm_over_id in 1/V (0 for a resistor)\n")
        out.write("# block role W_um L_um ng gm_over_id note\n")
        for block, role, width, length, fingers, gm_id, note in devices:
            out.write(f"{block} {role} {width:.2f} {length:.2f} {fingers} {gm_id:.1f} {note}\n")


def main(argv):
    if len(argv) != 3:
        print("usage: size.py TABLES SIZES", file=sys.stderr)
        return 2
    devices = []
    try:
        tables = load_tables(argv[1])
        report(f"read {len(tables)} tables")
        unit = size_bias(tables, devices)
        size_preamp(tables, unit, devices)
    except SizingError as error:
        print(f"size: FAILED: {error}", file=sys.stderr)
        return 1
    write_sizes(devices, argv[2])
    report(f"wrote {argv[2]} ({len(devices)} devices)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
