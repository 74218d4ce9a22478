import os
import sys
from pathlib import Path

NAME = "ihp-sg13g2"
LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
MIN_W = {"nmos": 0.15, "pmos": 0.15, "rppd": 0.5}
MIN_L = {"nmos": 0.13, "pmos": 0.13, "rppd": 0.5}

# NW.f: NWell space to a substrate tie
NWELL_TO_PTAP = 0.24

# The PCells leave a finger off the 10 nm grid without contacts.
GRID_NM = 10

# GDS layer, datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "NWell": (31, 0),
    "EXTBlock": (111, 0),
}


def root():
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise RuntimeError("PDK_ROOT is not set, the generator needs the kit's PCells")
    path = Path(base) / NAME
    if not path.is_dir():
        raise RuntimeError(f"{path} does not exist, the kit {NAME} is not installed under PDK_ROOT")
    return path


def load_pcells():
    import klayout.db as db

    if LIBRARY in db.Library.library_names():
        return db.Library.library_by_name(LIBRARY)
    klayout = root() / "libs.tech" / "klayout"
    os.environ.setdefault("KLAYOUT_PATH", str(klayout))
    for folder in (klayout / "python", klayout / "python" / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    import sg13g2_pycell_lib  # noqa: F401  registers the library

    library = db.Library.library_by_name(LIBRARY)
    if library is None:
        raise RuntimeError(f"the kit's PCell library {LIBRARY} did not load")
    return library
