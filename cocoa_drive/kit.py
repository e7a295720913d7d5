"""Process kit facts"""

import os
import re
from dataclasses import dataclass
from pathlib import Path

NAME = "sky130"
DEFAULT_PDK_ROOT = "/opt/pdk"

# kit name to its folder under $PDK_ROOT
FOLDERS = {"sky130": "sky130A"}

# model library relative to the kit folder
MODEL_LIBRARY = "libs.tech/combined/sky130.lib.spice"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
}

# MIM capacitor, and the 2 kohm/sq and 300 ohm/sq poly resistors
PASSIVES = {
    "mim": "sky130_fd_pr__cap_mim_m3_1",
    "xres": "sky130_fd_pr__res_xhigh_po",
    "hres": "sky130_fd_pr__res_high_po",
}

MIN_LENGTH_UM = 0.5
MIN_WIDTH_UM = 0.42

# Magic start-up file relative to the kit folder
MAGIC_RC = "libs.tech/magic/{folder}.magicrc"

# Thick-oxide gate charge at tt, 25 C: Cox from toxe, overlap from cgdo, Leff = L - 2 lint.
# The hand crowbar estimate uses these.
DEVICE_CHARGE = {
    "nfet": {"cox": 3.453e-11 / 1.16e-8, "cov": 2.755e-10, "leff": 0.5e-6 - 2 * 7.65e-8, "vth": 0.84},
    "pfet": {"cox": 3.453e-11 / 1.175e-8, "cov": 1.942e-10, "leff": 0.5e-6 - 2 * 4.54e-8, "vth": 0.95},
}


# Mismatch of the thick-oxide devices (sigma of Vth times sqrt(W*L), V*um) and of the MIM
# capacitor (relative sigma times sqrt(W*L), um), from the kit's combined models
# (sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5, ..._pfet_g5v0d10v5 and sw_mm_cmim in models_global).
MISMATCH = {"nfet": 8.2e-3, "pfet": 12.0e-3, "mim": 4.7e-3}


# Mean current per um of metal width. SkyWater publishes no electromigration rule for the
# kit, so these are the estimates that the open_pdks maintainer scaled from another aluminium
# process to the SKY130 metal thicknesses (open-source-silicon.dev forum, "max. allowed current
# density of the metal layers", February 2022). The standard-cell tech LEF of the kit gives
# looser figures (DCCURRENTDENSITY AVERAGE 2.8 and 6.8 mA/um at Tj = 90 C).
CURRENT_DENSITY_MA_UM = {"metal1": 0.65, "metal2": 0.65, "metal3": 1.5, "metal4": 1.5}


@dataclass(frozen=True)
class Rating:
    """Documented operating range of one device kind, and the signed range held on each pair.

    A pair (a, b) holds V(a) - V(b) between its low and high ends. For a transistor, "s" in a
    pair is the channel terminal that acts as the source at that instant: the lower of d and s
    for an NMOS, the higher for a PMOS. VDS then always has its documented sign. A junction
    (p, n) is forward-biased while p is above n. A pair past an end at 0 V is a forward-biased
    junction, which the rating bench reports apart from the shares.
    """
    terminals: tuple
    documented: dict
    pairs: dict
    junctions: tuple
    source: str
    channel: str = ""


def _transistor(documented, source, channel):
    # The documentation gives VGS in the direction that turns the device on. A gate beyond its
    # channel the other way is the off state of a stacked device, and is held to the same figure.
    gate = max(abs(end) for end in documented["VGS"])
    pairs = {("d", "s"): documented["VDS"], ("g", "s"): (-gate, gate), ("b", "s"): documented["VBS"]}
    junctions = (("b", "s"), ("b", "d")) if channel == "n" else (("s", "b"), ("d", "b"))
    return Rating(("d", "g", "s", "b"), documented, pairs, junctions, source, channel)


def _resistor(source):
    # The documentation rates the two ends only. The project holds the body pairs to the same figure.
    span = (-5.0, 5.0)
    return Rating(("r0", "r1", "b"), {"|Vr0-Vr1|": (0.0, 5.0)},
                  {("r0", "r1"): span, ("r0", "b"): span, ("r1", "b"): span}, (), source)


def _diode():
    # a is the p side. The documented magnitude holds the reverse direction, and the forward
    # direction is the junction's.
    return Rating(("a", "c"), {"|Vd0-Vd1|": (0.0, 5.0)}, {("c", "a"): (0.0, 5.0)},
                  (("a", "c"),), "Device Details, Diodes")


# Operating voltages where the SPICE models are valid, from the SkyWater SKY130 PDK
# documentation, "Device Details". The model files carry no ratings. Each range is (low, high)
# with its documented sign.
RATINGS = {
    DEVICES["nfet"]: _transistor(
        {"VDS": (0.0, 11.0), "VGS": (0.0, 5.5), "VBS": (-5.5, 0.0)},
        "Device Details, 5.0V/10.5V NMOS FET", "n"),
    DEVICES["pfet"]: _transistor(
        {"VDS": (-11.0, 0.0), "VGS": (-5.5, 0.0), "VBS": (0.0, 5.5)},
        "Device Details, 5.0V/10.5V PMOS FET", "p"),
    "sky130_fd_pr__cap_mim_m3_1": Rating(
        ("c0", "c1"), {"|Vc0-Vc1|": (0.0, 5.0)}, {("c0", "c1"): (-5.0, 5.0)}, (),
        "Device Details, MiM Capacitor"),
    "sky130_fd_pr__res_high_po": _resistor("Device Details, P+ poly precision resistors"),
    "sky130_fd_pr__res_xhigh_po": _resistor("Device Details, P- poly precision resistors"),
}

# the diodes of the documentation that the combined models hold
RATINGS.update({f"sky130_fd_pr__{name}": _diode() for name in (
    "diode_pw2nd_05v5", "diode_pw2nd_05v5_lvt", "diode_pw2nd_05v5_nvt", "diode_pw2nd_11v0",
    "diode_pd2nw_05v5", "diode_pd2nw_05v5_lvt", "diode_pd2nw_05v5_hvt", "diode_pd2nw_11v0",
    "model__parasitic__diode_ps2dn", "model__parasitic__diode_pw2dn")})

# The 1.8 V devices are documented up to 1.95 V, below VDD at +10 % (1.98 V). They have no
# rating, so that the rating bench refuses them by name.
THIN_OXIDE = {
    "sky130_fd_pr__nfet_01v8": ({"VDS": (0.0, 1.95), "VGS": (0.0, 1.95), "VBS": (-1.95, 0.3)},
                                "Device Details, 1.8V NMOS FET"),
    "sky130_fd_pr__pfet_01v8": ({"VDS": (-1.95, 0.0), "VGS": (-1.95, 0.0), "VBS": (-0.1, 1.95)},
                                "Device Details, 1.8V PMOS FET"),
}

# fixed-width resistors carry their width in the name (res_high_po_0p35)
_FIXED_WIDTH = re.compile(r"_\d+p\d+$")


def rating(kind):
    """The rating of a device kind, or None where the kit facts have none."""
    kind = kind.lower()
    if kind in RATINGS:
        return RATINGS[kind]
    stem = _FIXED_WIDTH.sub("", kind)
    if stem != kind and stem.startswith("sky130_fd_pr__res_"):
        return RATINGS.get(stem)
    return None


class KitError(LookupError):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT)


def kit_root(name=NAME):
    if name not in FOLDERS:
        raise KitError(f"kit {name!r} is not known to this tool (known: {', '.join(sorted(FOLDERS))})")
    root = pdk_root() / FOLDERS[name]
    if not root.is_dir():
        raise KitError(f"kit {name!r} is not installed: {root} does not exist")
    return root


def folder(name=NAME):
    """Name of the kit's folder under $PDK_ROOT, which Magic also uses as its technology name."""
    kit_root(name)
    return FOLDERS[name]


def magic_rc(name=NAME):
    path = kit_root(name) / MAGIC_RC.format(folder=FOLDERS[name])
    if not path.is_file():
        raise KitError(f"Magic start-up file of kit {name!r} is missing: {path}")
    return path


def model_library(name=NAME):
    path = kit_root(name) / MODEL_LIBRARY
    if not path.is_file():
        raise KitError(f"model library of kit {name!r} is missing: {path}")
    return path
