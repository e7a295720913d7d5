"""Driver circuit"""

from dataclasses import dataclass, field

from ...circuit import Cell, inverter, leg, nand, nor, shifter_core

NAME = "driver"

PORTS = ["DOUT", "OE", "MODE", "PCODE1", "PCODE0", "NCODE1", "NCODE0", "PAD",
         "VDD", "VSS", "VDDIO_Q", "VDDIO", "VSSIO"]

# leg order: base shared by both modes, base added in the 1.8 V mode, then the two code steps
LEG_ROLES = ["base", "base_1v8", "step1", "step1_1v8", "step2", "step2_1v8"]

# pad load of the default specification, in F, for sizes that name none
LOAD = 20e-12

SHIFTED = [("DOUT", "d_q"), ("OE", "oe_q"), ("MODE", "mode_q"),
           ("PCODE1", "pf_q"), ("PCODE0", "ps_q"), ("NCODE1", "nf_q"), ("NCODE0", "ns_q")]

@dataclass
class DriverSizes:
    """Per-finger widths in um; leg widths are finger width times finger count."""
    leg_finger_n: float = 5.0
    leg_finger_p: float = 5.0
    legs_n: list = field(default_factory=lambda: [19, 20, 3, 3, 3, 3])
    legs_p: list = field(default_factory=lambda: [44, 86, 7, 13, 7, 13])
    # pad load in F that the legs were sized for, which sets the current of the leg metal
    load: float = LOAD
    logic_n: float = 2.0
    logic_p: float = 4.0
    shifter_n: float = 6.0
    shifter_p: float = 1.0
    shifter_lp: float = 0.5
    # keepers of each shifter core: the one on the output side is shorter, so it powers up low
    keeper_n: float = 0.42
    keeper_ln: float = 4.0
    keeper_ln_out: float = 1.0
    delay_length: float = 0.5
    # inverters between the OE shifter and the leg enables, so that the enables arrive after
    # up and dn_b
    enable_stages: int = 4
    # up and dn_b each drive the first gate of every predriver, through select_copies gates
    select_n: float = 2.0
    select_p: float = 8.0
    select_copies: int = 4
    # the NAND that selects the pull-down side, active low
    select_b_n: float = 4.0
    select_b_p: float = 3.0
    # fingers of the DOUT output inverters; copies of each sense gate and fingers of each
    # inverter after the sensing
    dout_fingers: int = 2
    sense_strength: int = 2
    # The PMOS of the pull-down sense NORs, three in series, is wide because their rise
    # starts every PAD rise, which would otherwise lag the fall by up to 1.9 ns at 1.62 V.
    sense_nor_p: float = 12.0
    delay_stages: int = 0
    # predriver stage fingers per leg: (first inverter, last inverter), 5 um fingers
    stage_finger: float = 5.0
    pre_p: list = field(default_factory=lambda: [(1, 4), (1, 8), (1, 1), (1, 1), (1, 1), (1, 1)])
    pre_n: list = field(default_factory=lambda: [(1, 2), (1, 2), (1, 1), (1, 1), (1, 1), (1, 1)])


Sizes = DriverSizes


@dataclass
class DriverCell(Cell):
    """The driver, with the pad load in F that its leg metal is sized for."""
    load: float = LOAD


def leg_enables(side, oe):
    code_fast, code_slow = ("pf_q", "ps_q") if side == "p" else ("nf_q", "ns_q")
    return {
        "base": oe, "base_1v8": "en_bx",
        "step1": f"en_{side}1c", "step1_1v8": f"en_{side}1x",
        "step2": f"en_{side}2c", "step2_1v8": f"en_{side}2x",
    }, code_slow, code_fast


def delay_chain(add, name, start, end, stages, sizes, group="nonoverlap"):
    """Inverters in series from start to end; returns the last net, start for no stages."""
    previous = start
    for stage in range(stages):
        net = end if stage == stages - 1 else f"{name}{stage}"
        add(inverter(f"{name}{stage}", previous, net, "VDDIO_Q", "VSS", "VDDIO_Q",
                     sizes.logic_n, sizes.logic_p, length=sizes.delay_length,
                     n_fingers=sizes.sense_strength, p_fingers=sizes.sense_strength,
                     group=group))
        previous = net
    return previous


def repeat(add, count, make, name, *args, **kwargs):
    """count copies of one gate in parallel, named name0, name1 and so on."""
    for copy in range(count):
        add(make(f"{name}{copy}", *args, **kwargs))


def build(sizes=None, name=NAME):
    sizes = sizes or DriverSizes()
    io_supply, ground = "VDDIO_Q", "VSS"
    cell = DriverCell(name, list(PORTS), load=sizes.load)
    add = cell.gates.append
    logic = dict(supply=io_supply, ground=ground, well=io_supply, wn=sizes.logic_n,
                 wp=sizes.logic_p)

    # level shifters from the VDD domain
    for pin, net in SHIFTED:
        base = f"ls_{net[:-2]}"
        source = pin
        # Buffer OE twice in the VDD domain, so that an OE rise reaches its shifter core
        # after a DOUT fall has passed the DOUT input inverter, at any VDD.
        if pin == "OE":
            source = f"{base}_pre"
            add(inverter(f"{base}_pre0", pin, f"{base}_preb", "VDD", ground, "VDD",
                         sizes.logic_n, sizes.logic_p, group="shift"))
            add(inverter(f"{base}_pre1", f"{base}_preb", source, "VDD", ground, "VDD",
                         sizes.logic_n, sizes.logic_p, group="shift"))
        add(inverter(f"{base}_in", source, f"{base}_ab", "VDD", ground, "VDD",
                     sizes.logic_n, sizes.logic_p, group="shift"))
        add(shifter_core(f"{base}_core", source, f"{base}_ab", f"{base}_y", f"{base}_yb",
                         io_supply, ground, io_supply, sizes.shifter_n, sizes.shifter_p,
                         sizes.shifter_lp, sizes.keeper_n, sizes.keeper_ln, sizes.keeper_ln_out,
                         group="shift"))
        fingers = sizes.dout_fingers if pin == "DOUT" else 1
        add(inverter(f"{base}_out", f"{base}_yb", net, n_fingers=fingers, p_fingers=fingers,
                     group="shift", **logic))

    # DOUT also leaves from the other core node, so each DOUT edge starts on a falling node
    dout = dict(logic, n_fingers=sizes.dout_fingers, p_fingers=sizes.dout_fingers)
    add(inverter("ls_d_outb", "ls_d_y", "d_b", group="shift", **dout))

    # copies of the other polarity, so that up and dn each read both core nodes
    add(inverter("d_q_inv", "d_q", "d_qb", group="shift", **dout))
    add(inverter("d_b_inv", "d_b", "d_bb", group="shift", **dout))

    # Delay OE before the leg enables. Otherwise an OE rise together with a DOUT change
    # enables the legs while up and dn still select the old level, and PAD moves toward it.
    oe_en = delay_chain(add, "oe_dly", "oe_q", "oe_en", sizes.enable_stages, sizes, group="enable")
    add(inverter("oe_inv", oe_en, "oe_b", group="enable", **logic))
    add(nor("en_bx", ["oe_b", "mode_q"], "en_bx", group="enable", **logic))
    for side in "pn":
        enables, slow, fast = leg_enables(side, oe_en)
        add(nor(enables["step1"], ["oe_b", slow], enables["step1"], group="enable", **logic))
        add(nor(enables["step1_1v8"], ["oe_b", "mode_q", slow], enables["step1_1v8"],
                group="enable", **logic))
        add(nor(enables["step2"], ["oe_b", fast], enables["step2"], group="enable", **logic))
        add(nor(enables["step2_1v8"], ["oe_b", "mode_q", fast], enables["step2_1v8"],
                group="enable", **logic))

    # nonoverlap: each side waits for every gate of the other side, then for delay_stages
    # pairs of inverters
    gn = [f"gn{index}" for index in range(len(LEG_ROLES))]
    gp = [f"gp{index}" for index in range(len(LEG_ROLES))]
    sense = sizes.sense_strength
    sense_nor = dict(logic, wp=sizes.sense_nor_p)
    repeat(add, sense, nor, "pd_sense0_", gn[:3], "pd_off0", group="nonoverlap", **sense_nor)
    repeat(add, sense, nor, "pd_sense1_", gn[3:], "pd_off1", group="nonoverlap", **sense_nor)
    repeat(add, sense, nand, "pd_all", ["pd_off0", "pd_off1"], "pd_on", group="nonoverlap", **logic)
    pd_on_d = delay_chain(add, "pd_dly", "pd_on", "pd_on_d", 2 * sizes.delay_stages, sizes)
    # select the pull-up side from both DOUT outputs
    select = dict(logic, wn=sizes.select_n, wp=sizes.select_p)
    repeat(add, sizes.select_copies, nor, "up_gate", ["d_b", "d_qb", pd_on_d], "up",
           group="nonoverlap", **select)

    # The pull-down side selects active low, so that its predriver needs no inverter for
    # the polarity and the sensed pull-up gates reach the pull-down legs two stages sooner.
    repeat(add, sense, nand, "pu_sense0_", gp[:3], "pu_on0", group="nonoverlap", **logic)
    repeat(add, sense, nand, "pu_sense1_", gp[3:], "pu_on1", group="nonoverlap", **logic)
    repeat(add, sense, nor, "pu_all", ["pu_on0", "pu_on1"], "pu_off", group="nonoverlap", **logic)
    pu_off_d = delay_chain(add, "pu_dly", "pu_off", "pu_off_d", 2 * sizes.delay_stages, sizes)
    repeat(add, sense, nor, "dn_data", ["d_q", "d_bb"], "dn_d", group="nonoverlap", **logic)
    select_b = dict(logic, wn=sizes.select_b_n, wp=sizes.select_b_p)
    repeat(add, sizes.select_copies, nand, "dn_gate", ["dn_d", pu_off_d], "dn_b",
           group="nonoverlap", **select_b)

    # predrivers: pull-up gate = NAND(up, en), pull-down gate = NOR(dn_b, not en)
    up_enables = leg_enables("p", oe_en)[0]
    dn_enables = leg_enables("n", oe_en)[0]
    finger = sizes.stage_finger
    stage = dict(supply=io_supply, ground=ground, well=io_supply, wn=finger / 2, wp=finger)
    for index, role in enumerate(LEG_ROLES):
        first, last = sizes.pre_p[index]
        add(nand(f"pu{index}_nand", ["up", up_enables[role]], f"pu{index}_a",
                 group="predrive", **logic))
        add(inverter(f"pu{index}_buf", f"pu{index}_a", f"pu{index}_b", n_fingers=first,
                     p_fingers=first, group="predrive", **stage))
        add(inverter(f"pu{index}_drv", f"pu{index}_b", gp[index], n_fingers=last,
                     p_fingers=last, group="predrive", **stage))

        first, last = sizes.pre_n[index]
        enable_b = "oe_b" if role == "base" else f"{dn_enables[role]}_b"
        if role != "base":
            add(inverter(f"{enable_b}_inv", dn_enables[role], enable_b, group="enable", **logic))
        add(nor(f"pd{index}_nor", ["dn_b", enable_b], f"pd{index}_a", group="predrive",
                **dict(logic, wp=2 * sizes.logic_p)))
        add(inverter(f"pd{index}_buf", f"pd{index}_a", f"pd{index}_b", n_fingers=first,
                     p_fingers=first, group="predrive", **stage))
        add(inverter(f"pd{index}_drv", f"pd{index}_b", gn[index], n_fingers=last,
                     p_fingers=last, group="predrive", **stage))

    # output legs
    for index, fingers in enumerate(sizes.legs_p):
        add(leg(f"pu_leg{index}", "pfet", "PAD", gp[index], "VDDIO", "VDDIO_Q",
                sizes.leg_finger_p, fingers, group="pullup"))
    for index, fingers in enumerate(sizes.legs_n):
        add(leg(f"pd_leg{index}", "nfet", "PAD", gn[index], "VSSIO", "VSS",
                sizes.leg_finger_n, fingers, group="pulldown"))

    cell.probes = gp + gn
    return cell
