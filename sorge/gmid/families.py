"""How each model family's operating-point vectors become the tables' quantities."""

from dataclasses import dataclass

import numpy as np

QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgd", "cdb", "vth", "vdsat", "sid", "gm3", "gm3_error")


@dataclass(frozen=True)
class Family:
    opvars: tuple
    noise_by_analysis: bool

    def quantities(self, values):
        raise NotImplementedError


class Psp(Family):
    def quantities(self, v):
        return {
            "id": np.abs(v["ids"]),
            "gm": v["gm"],
            "gds": v["gds"],
            "gmb": v["gmb"],
            # intrinsic gate charge plus both overlaps
            "cgg": v["cgg"] + v["cgsol"] + v["cgdol"],
            "cgd": v["cgd"] + v["cgdol"],
            # drain junction plus the intrinsic drain-body charge
            "cdb": v["cjd"] + v["cbd"],
            "vth": np.abs(v["vth"]),
            "vdsat": np.abs(v["vdss"]),
            "sid": v["sid"],
        }


class Bsim4(Family):
    def quantities(self, v):
        return {
            "id": np.abs(v["id"]),
            "gm": v["gm"],
            "gds": v["gds"],
            "gmb": v["gmbs"],
            "cgg": v["cgg"] + v["cgso"] + v["cgdo"],
            # BSIM4's cgd is dQg/dVd, negative for a positive capacitance
            "cgd": v["cgdo"] - v["cgd"],
            "cdb": v["capbd"] - v["cbd"],
            "vth": np.abs(v["vth"]),
            "vdsat": np.abs(v["vdsat"]),
        }


FAMILIES = {
    "psp": Psp(("ids", "gm", "gds", "gmb", "cgg", "cgsol", "cgdol", "cgd", "cjd", "cbd", "vth", "vdss",
                "sid"), False),
    "bsim4": Bsim4(("id", "gm", "gds", "gmbs", "cgg", "cgso", "cgdo", "cgd", "capbd", "cbd", "vth",
                    "vdsat"), True),
}


def family(name):
    try:
        return FAMILIES[name]
    except KeyError:
        raise KeyError(f"unknown model family {name!r}; known: {', '.join(FAMILIES)}") from None
