"""Corner detector circuit"""

import math
from dataclasses import dataclass, field

from ...circuit import Cell, capacitor, group, inverter, nand, nor, resistor

NAME = "pvt_detector"

PORTS = ["CLK_Q", "MODE_Q", "PF", "PS", "NF", "NS", "LOCKED", "VDDIO_Q", "VSS"]

SUPPLY, GROUND = "VDDIO_Q", "VSS"

# code bits in output order, with the detector and the reference each compares against
BITS = (("PF", "p", "lo"), ("PS", "p", "hi"), ("NF", "n", "hi"), ("NS", "n", "lo"))
MODES = ("1v8", "3v3")


@dataclass
class DetectorSizes:
    """Widths and lengths in um, capacitors as W x L of MIM, taps as shares of VDDIO_Q."""
    # charging devices: the first one in both modes, the second added in the 1.8 V mode
    charge_length_p: float = 4.0
    charge_length_n: float = 8.0
    charge_p: list = field(default_factory=lambda: [6.0, 28.0])
    charge_n: list = field(default_factory=lambda: [2.0, 3.6])
    # fingers of the second P device, so that no diffusion lies far from its well tap
    charge_p_fingers: int = 2
    # gates that drive the charging devices
    drive_n: float = 6.0
    drive_p: float = 12.0
    cap_p: tuple = (22.0, 22.0)
    cap_n: tuple = (22.0, 22.0)
    reset_n: float = 4.0
    reset_p: float = 16.0
    # reference taps by detector, mode and side, as shares of VDDIO_Q
    taps: dict = field(default_factory=lambda: {
        "p": {"1v8": {"lo": 0.5976, "hi": 0.6787}, "3v3": {"lo": 0.4136, "hi": 0.4415}},
        "n": {"1v8": {"lo": 0.7131, "hi": 0.7386}, "3v3": {"lo": 0.6784, "hi": 0.7019}},
    })
    # resistance of each detector's string in ohm (300 ohm/sq poly, 2.85 um wide), and the bias
    # resistor (2 kohm/sq poly, 0.35 um wide)
    string_ohm: float = 60e3
    string_width: float = 2.85
    string_switch: float = 8.0
    bias_ohm: float = 50e3
    # comparator: input pair, mode switches, load mirror, tail and bias, second stage
    pair_w: float = 4.0
    pair_l: float = 0.5
    switch_w: float = 4.0
    load_w: float = 4.0
    load_l: float = 1.0
    tail_w: float = 8.0
    tail_l: float = 2.0
    # The second stage trips where the first balances: its PMOS matches the load and its NMOS
    # sinks half the tail current, which the load carries at balance.
    stage_p_w: float = 4.0
    stage_p_l: float = 1.0
    stage_n_w: float = 4.0
    stage_n_l: float = 2.0
    # logic, the clock and reset gates, and the sample and reset delays in inverters of
    # delay_length
    logic_n: float = 1.0
    logic_p: float = 2.0
    clock_n: float = 3.0
    clock_p: float = 6.0
    delay_length: float = 1.0
    # stages before the sample and the reset, in the 1.8 V and the 3.3 V mode; the stages from
    # slow_from on are longer, because the 3.3 V mode needs about as many nanoseconds from
    # gates twice as fast
    sample_stages: tuple = (2, 10)
    reset_stages: tuple = (4, 12)
    slow_from: int = 8
    slow_length: float = 2.0
    # power-on clear: a long PMOS charging a MIM capacitor
    clear_length: float = 2.0
    clear_cap: tuple = (5.0, 5.0)


Sizes = DetectorSizes


def tap_nets(sizes, side, mode):
    """The taps of one detector and mode with their shares, lowest first."""
    return sorted((share, f"tap_{side}{mode}_{level}") for level, share in sizes.taps[side][mode].items())


def string_segments(sizes, side, mode):
    """(bottom, top, share of the string) of one string, from its switch up to VDDIO_Q."""
    nets = [(0.0, f"sb_{side}{mode}")] + tap_nets(sizes, side, mode) + [(1.0, SUPPLY)]
    return [(low[1], high[1], high[0] - low[0]) for low, high in zip(nets, nets[1:])]


# resistance per um of body and of both heads together, by kind and width, tt, from DC runs of
# the kit's scalable models
RESISTANCE = {("xres", 0.35): (7000.0, 0.0), ("hres", 2.85): (113.9, 143.0)}


# longest piece of a string segment
MAX_PIECE_UM = 40.0


def resistor_length(ohm, kind, width):
    per_um, heads = RESISTANCE[(kind, width)]
    return max(1.0, round((ohm - heads) / per_um / 0.005) * 0.005)


def comparator(name, plus, minus, out, sizes):
    """NMOS-input comparator with one input pair per mode, selected by switches under each pair.

    plus and minus map each mode to its input net. out is high while plus is above minus.
    """
    devices = []
    for mode, enable in zip(MODES, ("mode_b", "mode_hi")):
        devices += [
            ("nfet", f"ip{mode}", f"{name}_a", plus[mode], f"{name}_sp{mode}", sizes.pair_w, sizes.pair_l),
            ("nfet", f"im{mode}", f"{name}_b", minus[mode], f"{name}_sm{mode}", sizes.pair_w, sizes.pair_l),
            ("nfet", f"wp{mode}", f"{name}_sp{mode}", enable, f"{name}_t", sizes.switch_w, 0.5),
            ("nfet", f"wm{mode}", f"{name}_sm{mode}", enable, f"{name}_t", sizes.switch_w, 0.5),
        ]
    devices += [
        ("pfet", "la", f"{name}_a", f"{name}_a", SUPPLY, sizes.load_w, sizes.load_l),
        ("pfet", "lb", f"{name}_b", f"{name}_a", SUPPLY, sizes.load_w, sizes.load_l),
        ("nfet", "tail", f"{name}_t", "bias", GROUND, sizes.tail_w, sizes.tail_l),
        ("pfet", "cs", f"{name}_o", f"{name}_b", SUPPLY, sizes.stage_p_w, sizes.stage_p_l),
        ("nfet", "cl", f"{name}_o", "bias", GROUND, sizes.stage_n_w, sizes.stage_n_l),
    ]
    return [group(name, devices, SUPPLY, GROUND, SUPPLY, group="compare"),
            inverter(f"{name}_i", f"{name}_o", out, SUPPLY, GROUND, SUPPLY,
                     sizes.logic_n, sizes.logic_p, group="compare")]


def flip_flop(name, d, clock, clock_b, q, q_b, sizes):
    """Static master-slave flip-flop that takes d on the rise of clock, with q_b where it is named."""
    wn, wp = sizes.logic_n, sizes.logic_p
    master, master_b, slave = f"{name}_m", f"{name}_mb", f"{name}_s"
    devices = [
        # input switch, open while clock is low
        ("nfet", "ti_n", master, clock_b, d, wn, 0.5),
        ("pfet", "ti_p", master, clock, d, wp, 0.5),
        # master keeper, a clocked inverter from master_b, on while clock is high
        ("pfet", "km_p1", f"{name}_kmp", master_b, SUPPLY, wp, 0.5),
        ("pfet", "km_p2", master, clock_b, f"{name}_kmp", wp, 0.5),
        ("nfet", "km_n2", master, clock, f"{name}_kmn", wn, 0.5),
        ("nfet", "km_n1", f"{name}_kmn", master_b, GROUND, wn, 0.5),
        # slave switch, open while clock is high
        ("nfet", "ts_n", slave, clock, master_b, wn, 0.5),
        ("pfet", "ts_p", slave, clock_b, master_b, wp, 0.5),
        # slave keeper, on while clock is low
        ("pfet", "ks_p1", f"{name}_ksp", q, SUPPLY, wp, 0.5),
        ("pfet", "ks_p2", slave, clock, f"{name}_ksp", wp, 0.5),
        ("nfet", "ks_n2", slave, clock_b, f"{name}_ksn", wn, 0.5),
        ("nfet", "ks_n1", f"{name}_ksn", q, GROUND, wn, 0.5),
    ]
    return [group(name, devices, SUPPLY, GROUND, SUPPLY, group="register"),
            inverter(f"{name}_a", master, master_b, SUPPLY, GROUND, SUPPLY, wn, wp, group="register"),
            inverter(f"{name}_q", slave, q, SUPPLY, GROUND, SUPPLY, wn, wp, group="register")] + (
            [inverter(f"{name}_qb", q, q_b, SUPPLY, GROUND, SUPPLY, wn, wp, group="register")] if q_b else [])


def build(sizes=None):
    sizes = sizes or DetectorSizes()
    cell = Cell(NAME, list(PORTS))
    add = cell.gates.extend
    wn, wp = sizes.logic_n, sizes.logic_p

    def inv(name, a, y, length=0.5, n=wn, p=wp, group="clock"):
        return inverter(name, a, y, SUPPLY, GROUND, SUPPLY, n, p, length=length, group=group)

    # clock, mode and delays
    cn, cp = sizes.clock_n, sizes.clock_p
    add([inv("ck0", "CLK_Q", "ckb", n=cn, p=cp), inv("ck1", "ckb", "ck", n=cn, p=cp),
         inv("md0", "MODE_Q", "mode_b"), inv("md1", "mode_b", "mode_hi")])
    previous = "ck"
    taps = {}
    for stage in range(max(sizes.reset_stages)):
        net = f"dl{stage}"
        length = sizes.slow_length if stage >= sizes.slow_from else sizes.delay_length
        add([inv(f"dl{stage}", previous, net, length=length)])
        taps[stage + 1] = net
        previous = net

    # take the sample and reset delays of the mode, longer in the 3.3 V mode where the gates
    # are faster
    for name, stages in (("sd", sizes.sample_stages), ("rd", sizes.reset_stages)):
        add([nand(f"{name}0", [taps[stages[0]], "mode_b"], f"{name}_a", SUPPLY, GROUND, SUPPLY, wn, wp,
                  group="clock"),
             nand(f"{name}1", [taps[stages[1]], "mode_hi"], f"{name}_b", SUPPLY, GROUND, SUPPLY, wn, wp,
                  group="clock"),
             nand(f"{name}2", [f"{name}_a", f"{name}_b"], f"{name}_y", SUPPLY, GROUND, SUPPLY, wn, wp,
                  group="clock")])
    add([inv("sk0", "sd_y", "sck_b", n=2 * wn, p=2 * wp), inv("sk1", "sck_b", "sck", n=2 * wn, p=2 * wp)])

    # reset from the reset delay after the clock rises until it falls
    add([nand("rs0", ["ck", "rd_y"], "rst_b", SUPPLY, GROUND, SUPPLY, cn, cp, group="clock"),
         inv("rs1", "rst_b", "rst", n=cn, p=cp)])

    # charging gates: on while CLK_Q is low and the reset is off, the second device in the
    # 1.8 V mode only
    dn, dp = sizes.drive_n, sizes.drive_p
    add([nand("gp0", ["ckb", "rst_b"], "gp0", SUPPLY, GROUND, SUPPLY, dn, dp, group="clock"),
         nand("gp1", ["ckb", "rst_b", "mode_b"], "gp1", SUPPLY, GROUND, SUPPLY, dn, dp, group="clock"),
         nor("gn0", ["ck", "rst"], "gn0", SUPPLY, GROUND, SUPPLY, dn, dp, group="clock"),
         nor("gn1", ["ck", "rst", "mode_hi"], "gn1", SUPPLY, GROUND, SUPPLY, dn, dp, group="clock")])

    # P detector: PMOS charges cap_p from 0, N detector: NMOS discharges cap_n from VDDIO_Q
    length = sizes.charge_length_p
    add([group("chp", [("pfet", "c0", "cap_p", "gp0", SUPPLY, sizes.charge_p[0], length),
                       ("pfet", "c1", "cap_p", "gp1", SUPPLY, sizes.charge_p[1] / sizes.charge_p_fingers,
                        length, sizes.charge_p_fingers),
                       ("nfet", "r", "cap_p", "rst", GROUND, sizes.reset_n, 0.5)],
               SUPPLY, GROUND, SUPPLY, group="detect"),
         group("chn", [("nfet", "c0", "cap_n", "gn0", GROUND, sizes.charge_n[0], sizes.charge_length_n),
                       ("nfet", "c1", "cap_n", "gn1", GROUND, sizes.charge_n[1], sizes.charge_length_n),
                       ("pfet", "r", "cap_n", "rst_b", SUPPLY, sizes.reset_p / 4, 0.5, 4)],
               SUPPLY, GROUND, SUPPLY, group="detect")])
    cell.passives += [capacitor("p", GROUND, "cap_p", *sizes.cap_p),
                      capacitor("n", GROUND, "cap_n", *sizes.cap_n)]

    # reference string and comparator bias
    # one string for each detector and mode, switched on in its mode only
    for side in "pn":
        for mode, enable in zip(MODES, ("mode_b", "mode_hi")):
            bottom = f"sb_{side}{mode}"
            add([group(f"sw{side}{mode}", [("nfet", "n", bottom, enable, GROUND, sizes.string_switch, 0.5)],
                       SUPPLY, GROUND, SUPPLY, group="compare")])
            for index, (low, high, share) in enumerate(string_segments(sizes, side, mode)):
                # fold a long segment into pieces in series, each with its own heads
                ohm = share * sizes.string_ohm
                pieces = max(1, math.ceil(ohm / RESISTANCE[("hres", sizes.string_width)][0] / MAX_PIECE_UM))
                length = resistor_length(ohm / pieces, "hres", sizes.string_width)
                nets = [low] + [f"s{side}{mode}{index}_{piece}" for piece in range(1, pieces)] + [high]
                for piece in range(pieces):
                    cell.passives.append(resistor(f"s{side}{mode}{index}_{piece}", nets[piece],
                                                  nets[piece + 1], length, width=sizes.string_width,
                                                  kind="hres"))
    cell.passives.append(resistor("b", SUPPLY, "bias", resistor_length(sizes.bias_ohm, "xres", 0.35)))
    add([group("bias", [("nfet", "d", "bias", "bias", GROUND, sizes.tail_w, sizes.tail_l)],
               SUPPLY, GROUND, SUPPLY, group="compare")])

    # comparators: a P bit is high above its tap, an N bit below its tap
    for bit, side, level in BITS:
        tap = {mode: f"tap_{side}{mode}_{level}" for mode in MODES}
        node = {mode: f"cap_{side}" for mode in MODES}
        plus, minus = (node, tap) if side == "p" else (tap, node)
        add(comparator(f"cm{bit}", plus, minus, f"c_{bit}", sizes))

    # measurement and agreement: a code reaches the outputs when two measurements in a row agree
    for bit, _, _ in BITS:
        add(flip_flop(f"m{bit}", f"c_{bit}", "sck", "sck_b", f"m_{bit}", f"mb_{bit}", sizes))
        # pass c where the last measurement was high and its complement where it was low
        add([inv(f"cb{bit}", f"c_{bit}", f"cb_{bit}", group="agree"),
             group(f"xe{bit}", [("nfet", "a_n", f"eq_{bit}", f"m_{bit}", f"c_{bit}", wn, 0.5),
                                ("pfet", "a_p", f"eq_{bit}", f"mb_{bit}", f"c_{bit}", wp, 0.5),
                                ("nfet", "b_n", f"eq_{bit}", f"mb_{bit}", f"cb_{bit}", wn, 0.5),
                                ("pfet", "b_p", f"eq_{bit}", f"m_{bit}", f"cb_{bit}", wp, 0.5)],
                   SUPPLY, GROUND, SUPPLY, group="agree")])
    add([nand("ag0", ["eq_PF", "eq_PS"], "agp_b", SUPPLY, GROUND, SUPPLY, wn, wp, group="agree"),
         nand("ag1", ["eq_NF", "eq_NS"], "agn_b", SUPPLY, GROUND, SUPPLY, wn, wp, group="agree"),
         nor("ag2", ["agp_b", "agn_b"], "agree", SUPPLY, GROUND, SUPPLY, wn, wp, group="agree")])

    # clock gate: latch agree while sck is low, pass sck while it is held high
    add([group("gl", [("nfet", "t_n", "gl_m", "sck_b", "agree", wn, 0.5),
                      ("pfet", "t_p", "gl_m", "sck", "agree", wp, 0.5),
                      ("pfet", "k_p1", "gl_kp", "gl_mb", SUPPLY, wp, 0.5),
                      ("pfet", "k_p2", "gl_m", "sck_b", "gl_kp", wp, 0.5),
                      ("nfet", "k_n2", "gl_m", "sck", "gl_kn", wn, 0.5),
                      ("nfet", "k_n1", "gl_kn", "gl_mb", GROUND, wn, 0.5)],
               SUPPLY, GROUND, SUPPLY, group="agree"),
         inv("gl0", "gl_m", "gl_mb", group="agree"),
         nand("gl1", ["gl_m", "sck"], "gck_b", SUPPLY, GROUND, SUPPLY, wn, wp, group="agree"),
         inv("gl2", "gck_b", "gck", group="agree")])
    for bit, _, _ in BITS:
        add(flip_flop(f"o{bit}", f"c_{bit}", "gck", "gck_b", bit, None, sizes))

    # power-on clear and LOCKED
    add([group("pc", [("pfet", "c", "pc_c", GROUND, SUPPLY, 0.42, sizes.clear_length)],
               SUPPLY, GROUND, SUPPLY, group="lock"),
         inv("pc0", "pc_c", "clear", group="lock"),
         nor("lk0", ["LOCKED", "agree"], "lk_n", SUPPLY, GROUND, SUPPLY, wn, wp, group="lock"),
         nor("lk1", ["lk_n", "clear"], "lk_d", SUPPLY, GROUND, SUPPLY, wn, wp, group="lock")])
    cell.passives.append(capacitor("pc", GROUND, "pc_c", *sizes.clear_cap))
    add(flip_flop("lk", "lk_d", "sck", "sck_b", "LOCKED", None, sizes))
    # label the nets that the codes bench and the sizing runs probe
    cell.probes = ["cap_p", "cap_n", "sck", "rst", "gck", "agree"] + [f"c_{bit}" for bit, _, _ in BITS] + [
        net for side in "pn" for mode in MODES for _, net in tap_nets(sizes, side, mode)]
    return cell
