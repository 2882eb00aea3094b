import klayout.db as db

DBU_UM = 0.001
GRID_UM = 0.005

# GDS layer, datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "nSD": (7, 0),
    "pSD": (14, 0),
    "SalBlock": (28, 0),
    "NWell": (31, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "MIM": (36, 0),
    "Vmim": (129, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1")  # CUTS[i] joins METALS[i] and METALS[i + 1]

# DRC RULES (um)
RULES = {
    # NWell
    "NW.a": 0.62,
    "NW.b1": 1.8,
    "NW.c": 0.31,  # NWell enclosure of P+Activ
    "NW.d": 0.31,  # NWell space to external N+Activ
    "NW.e": 0.24,  # NWell enclosure of an NWell tie
    "NW.f": 0.24,  # NWell space to a substrate tie
    # Activ
    "Act.a": 0.15,
    "Act.b": 0.21,
    "Act.d": 0.122,  # um2
    # GatPoly
    "Gat.a": 0.13,
    "Gat.b": 0.18,
    "Gat.c": 0.18,
    "Gat.d": 0.07,
    "Gat.e": 0.09,  # um2
    # pSD
    "pSD.a": 0.31,
    "pSD.c": 0.18,
    "pSD.c1": 0.03,
    "pSD.d": 0.18,
    "pSD.i": 0.3,
    "pSD.j": 0.3,
    "pSD.k": 0.25,  # um2
    # Salicide and extension blocks
    "Sal.a": 0.42,
    "Sal.c": 0.2,
    "Sal.e": 0.2,
    "EXT.a": 0.31,
    # Cont
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.b1": 0.2,  # in arrays of more than 4 x 4
    "Cnt.c": 0.07,
    "Cnt.d": 0.07,
    "Cnt.e": 0.14,
    "Cnt.f": 0.11,
    "Cnt.g2": 0.09,
    # Metal1 to Metal5
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c1": 0.05,
    "M1.d": 0.09,  # um2
    "M2.a": 0.2,
    "M3.a": 0.2,
    "M4.a": 0.2,
    "M5.a": 0.2,
    "M2.b": 0.21,
    "M2.d": 0.144,  # um2, also M3.d to M5.d
    # Via1 to Via4
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V1.b1": 0.29,  # in arrays of more than 3 x 3
    "V1.c": 0.01,
    "V1.c1": 0.05,
    "M2.c1": 0.05,
    # TopVia1 and TopMetal1
    "TV1.a": 0.42,
    "TV1.b": 0.42,
    "TV1.c": 0.1,
    "TV1.d": 0.42,
    "TM1.a": 1.64,
    "TM1.b": 1.64,
    # rppd
    "Rppd.a": 0.5,
    "Rppd.b": 0.18,
    "Rppd.c": 0.2,
    "Rppd.e": 0.5,
    # MIM
    "MIM.a": 1.14,
    "MIM.c": 0.6,
    "MIM.d": 0.36,
    "MIM.e": 0.6,
    "MIM.f": 1.3,  # um2
    "MIM.g": 5625.0,  # um2
}

# Via2 to Via4 share Via1's values, and each metal's endcap enclosure is 0.05 um.
for _number in (2, 3, 4):
    RULES.update({f"V{_number}.a": 0.19, f"V{_number}.b": 0.22, f"V{_number}.b1": 0.29, f"V{_number}.c1": 0.05,
                  f"M{_number + 1}.c1": 0.05})

# Vmim pitch inside a MIM, as the kit's cap_cmim draws it
VMIM_SPACE_UM = 0.84


class LayoutError(ValueError):
    pass


def rule(name):
    return RULES[name]


def dbu(value_um, name="value"):
    """A length in um as an integer in database units, refused off the 5 nm grid."""
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)):
        raise LayoutError(f"{name} must be a number in um, got {value_um!r}")
    steps = value_um / GRID_UM
    if abs(steps - round(steps)) > 1e-6:
        raise LayoutError(f"{name} {value_um:g} um is off the {GRID_UM * 1000:g} nm grid")
    return int(round(steps)) * int(round(GRID_UM / DBU_UM))


def snap_down(value_dbu):
    step = int(round(GRID_UM / DBU_UM))
    return (value_dbu // step) * step


def snap_up(value_dbu):
    step = int(round(GRID_UM / DBU_UM))
    return -((-value_dbu) // step) * step


def rd(name):
    """A rule value in database units."""
    return dbu(RULES[name], name)


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU_UM
    return layout


def layer(layout, name, datatype=None):
    number, kind = LAYERS[name]
    return layout.layer(number, kind if datatype is None else datatype)
