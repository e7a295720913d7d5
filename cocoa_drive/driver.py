"""Driver cell: level shifters, leg enables, nonoverlap generator, predrivers and legs"""

from dataclasses import dataclass, field

from .circuit import Cell, inverter, leg, nand, nor, shifter_core

PORTS = ["DOUT", "OE", "MODE", "PCODE1", "PCODE0", "NCODE1", "NCODE0", "PAD",
         "VDD", "VSS", "VDDIO_Q", "VDDIO", "VSSIO"]

# leg order: base shared by both modes, base added in the 1.8 V mode, then the two code steps
LEG_ROLES = ["base", "base_1v8", "step1", "step1_1v8", "step2", "step2_1v8"]

SHIFTED = [("DOUT", "d_q"), ("OE", "oe_q"), ("MODE", "mode_q"),
           ("PCODE1", "pf_q"), ("PCODE0", "ps_q"), ("NCODE1", "nf_q"), ("NCODE0", "ns_q")]


@dataclass
class DriverSizes:
    """Per-finger widths in um; leg widths are finger width times finger count."""
    leg_finger_n: float = 5.0
    leg_finger_p: float = 5.0
    legs_n: list = field(default_factory=lambda: [19, 20, 3, 3, 3, 3])
    legs_p: list = field(default_factory=lambda: [44, 86, 7, 13, 7, 13])
    logic_n: float = 2.0
    logic_p: float = 4.0
    shifter_n: float = 6.0
    shifter_p: float = 0.42
    shifter_lp: float = 1.0
    delay_length: float = 0.5
    delay_stages: int = 1
    # predriver stage fingers per leg: (first inverter, last inverter), 5 um fingers
    stage_finger: float = 5.0
    pre_p: list = field(default_factory=lambda: [(1, 4), (1, 8), (1, 1), (1, 1), (1, 1), (1, 1)])
    pre_n: list = field(default_factory=lambda: [(1, 2), (1, 2), (1, 1), (1, 1), (1, 1), (1, 1)])


def leg_enables(side):
    code_fast, code_slow = ("pf_q", "ps_q") if side == "p" else ("nf_q", "ns_q")
    return {
        "base": "oe_q", "base_1v8": "en_bx",
        "step1": f"en_{side}1c", "step1_1v8": f"en_{side}1x",
        "step2": f"en_{side}2c", "step2_1v8": f"en_{side}2x",
    }, code_slow, code_fast


def build(sizes=None, name="driver"):
    s = sizes or DriverSizes()
    q, vss = "VDDIO_Q", "VSS"
    cell = Cell(name, list(PORTS))
    add = cell.gates.append
    logic = dict(supply=q, ground=vss, well=q, wn=s.logic_n, wp=s.logic_p)

    # level shifters from the VDD domain
    for pin, net in SHIFTED:
        base = f"ls_{net[:-2]}"
        add(inverter(f"{base}_in", pin, f"{base}_ab", "VDD", vss, "VDD",
                     s.logic_n, s.logic_p, group="shift"))
        add(shifter_core(f"{base}_core", pin, f"{base}_ab", f"{base}_y", f"{base}_yb",
                         q, vss, q, s.shifter_n, s.shifter_p, s.shifter_lp, group="shift"))
        add(inverter(f"{base}_out", f"{base}_yb", net, group="shift", **logic))

    # leg enables
    add(inverter("oe_inv", "oe_q", "oe_b", group="enable", **logic))
    add(nor("en_bx", ["oe_b", "mode_q"], "en_bx", group="enable", **logic))
    for side in "pn":
        enables, slow, fast = leg_enables(side)
        add(nor(enables["step1"], ["oe_b", slow], enables["step1"], group="enable", **logic))
        add(nor(enables["step1_1v8"], ["oe_b", "mode_q", slow], enables["step1_1v8"],
                group="enable", **logic))
        add(nor(enables["step2"], ["oe_b", fast], enables["step2"], group="enable", **logic))
        add(nor(enables["step2_1v8"], ["oe_b", "mode_q", fast], enables["step2_1v8"],
                group="enable", **logic))

    # nonoverlap: each side waits for every gate of the other side, plus a delay
    gn = [f"gn{index}" for index in range(len(LEG_ROLES))]
    gp = [f"gp{index}" for index in range(len(LEG_ROLES))]
    add(inverter("d_inv", "d_q", "d_b", group="nonoverlap", **logic))
    add(nor("pd_sense0", gn[:3], "pd_off0", group="nonoverlap", **logic))
    add(nor("pd_sense1", gn[3:], "pd_off1", group="nonoverlap", **logic))
    add(nand("pd_all", ["pd_off0", "pd_off1"], "pd_on", group="nonoverlap", **logic))
    previous = "pd_on"
    for stage in range(2 * s.delay_stages):
        net = "pd_on_d" if stage == 2 * s.delay_stages - 1 else f"pd_dly{stage}"
        add(inverter(f"pd_dly{stage}", previous, net, q, vss, q, s.logic_n, s.logic_p,
                     length=s.delay_length, group="nonoverlap"))
        previous = net
    add(nor("up_gate", ["d_b", "pd_on_d"], "up", group="nonoverlap", **logic))

    add(nand("pu_sense0", gp[:3], "pu_on0", group="nonoverlap", **logic))
    add(nand("pu_sense1", gp[3:], "pu_on1", group="nonoverlap", **logic))
    add(nor("pu_all", ["pu_on0", "pu_on1"], "pu_off", group="nonoverlap", **logic))
    previous = "pu_off"
    for stage in range(2 * s.delay_stages + 1):
        net = "pu_on_d" if stage == 2 * s.delay_stages else f"pu_dly{stage}"
        add(inverter(f"pu_dly{stage}", previous, net, q, vss, q, s.logic_n, s.logic_p,
                     length=s.delay_length, group="nonoverlap"))
        previous = net
    add(nor("dn_gate", ["d_q", "pu_on_d"], "dn", group="nonoverlap", **logic))

    # predrivers: pull-up gate = NAND(up, en), pull-down gate = AND(dn, en)
    up_enables = leg_enables("p")[0]
    dn_enables = leg_enables("n")[0]
    finger = s.stage_finger
    for index, role in enumerate(LEG_ROLES):
        first, last = s.pre_p[index]
        add(nand(f"pu{index}_nand", ["up", up_enables[role]], f"pu{index}_a",
                 group="predrive", **logic))
        add(inverter(f"pu{index}_buf", f"pu{index}_a", f"pu{index}_b", q, vss, q,
                     finger / 2, finger, nf=first, pf=first, group="predrive"))
        add(inverter(f"pu{index}_drv", f"pu{index}_b", gp[index], q, vss, q,
                     finger / 2, finger, nf=last, pf=last, group="predrive"))

        first, last = s.pre_n[index]
        add(nand(f"pd{index}_nand", ["dn", dn_enables[role]], f"pd{index}_a",
                 group="predrive", **logic))
        add(inverter(f"pd{index}_inv", f"pd{index}_a", f"pd{index}_b", **logic, group="predrive"))
        add(inverter(f"pd{index}_buf", f"pd{index}_b", f"pd{index}_c", q, vss, q,
                     finger / 2, finger, nf=first, pf=first, group="predrive"))
        add(inverter(f"pd{index}_drv", f"pd{index}_c", gn[index], q, vss, q,
                     finger / 2, finger, nf=last, pf=last, group="predrive"))

    # output legs
    for index, fingers in enumerate(s.legs_p):
        add(leg(f"pu_leg{index}", "pfet", "PAD", gp[index], "VDDIO", "VDDIO_Q",
                s.leg_finger_p, fingers, group="pullup"))
    for index, fingers in enumerate(s.legs_n):
        add(leg(f"pd_leg{index}", "nfet", "PAD", gn[index], "VSSIO", "VSS",
                s.leg_finger_n, fingers, group="pulldown"))

    cell.probes = gp + gn
    return cell
