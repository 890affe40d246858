#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_cases.py
# Writes the measure.py test cells and garbled inputs
# ----------------------------------------------------------------------------

import random
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent

# ----------------------------------------------------------------------------
# Layout of the case cells (nm)
# ----------------------------------------------------------------------------

INVERTER = {
    (189, 4): [(0, 0, 1440, 3780)],
    (31, 0):  [(-240, 1750, 1680, 4170)],
    (14, 0):  [(-70, -180, 1510, 180), (-70, 1760, 1510, 3600)],
    (1, 0):   [(0, -150, 1440, 150), (0, 3630, 1440, 3930),
               (310, 590, 1120, 1330), (310, 2075, 1120, 3195)],
    (5, 0):   [(650, 410, 780, 3375)],
    (8, 0):   [(0, -215, 1440, 215), (0, 3565, 1440, 3995)],
}

FILL = {
    (189, 4): [(0, 0, 480, 3780)],
    (8, 0):   [(0, -220, 480, 220), (0, 3560, 480, 4000)],
}

LEF = """\
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE CaseSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.78 ;
END CaseSite

MACRO case_inv
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CaseSite ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.32 1.5 0.48 1.9 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.32 2.4 0.48 2.8 ;
    END
  END A2
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.48 0.6 0.64 1.2 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.965 0.6 1.12 3.2 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.565 1.44 3.995 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.215 1.44 0.215 ;
    END
  END VSS
END case_inv

MACRO case_fill
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  SIZE 0.48 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CaseSite ;
END case_fill

END LIBRARY
"""

GARBLED_LEF = {
    "no_size.lef":      ("  SIZE 1.44 BY 3.78 ;\n", ""),
    "bad_rect.lef":     ("RECT 0.965 0.6 1.12 3.2", "RECT 0.965 0.6 1.l2 3.2"),
    "unterminated.lef": ("END case_inv\n", ""),
    "wide.lef":         ("SIZE 1.44 BY 3.78", "SIZE 1.92 BY 3.78"),
}


# ----------------------------------------------------------------------------
# Writers
# ----------------------------------------------------------------------------

def write_gds(path, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, shapes in cells.items():
        cell = layout.create_cell(name)
        for (layer, datatype), boxes in shapes.items():
            index = layout.layer(layer, datatype)
            for box in boxes:
                cell.shapes(index).insert(db.Box(*box))
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


def write_gds_cases(folder):
    """GDS inputs are written at test time into a scratch folder, never committed."""
    folder = Path(folder)
    write_gds(folder / "case_lib.gds", {"case_inv": INVERTER, "case_fill": FILL})
    without_nwell = {key: boxes for key, boxes in INVERTER.items() if key != (31, 0)}
    write_gds(folder / "no_nwell.gds", {"case_inv": without_nwell, "case_fill": FILL})

    # Fixed seed, so the garbled stream is the same on every run.
    noise = random.Random(1)
    (folder / "garbled.gds").write_bytes(bytes(noise.randrange(256) for _ in range(256)))
    (folder / "truncated.gds").write_bytes((folder / "case_lib.gds").read_bytes()[:600])


def main():
    (HERE / "case_lib.lef").write_text(LEF, encoding="ascii")
    (HERE / "truncated.lef").write_text(LEF[:LEF.index("  END B\n")], encoding="ascii")
    for name, (old, new) in GARBLED_LEF.items():
        assert LEF.count(old) == 1, name
        (HERE / name).write_text(LEF.replace(old, new), encoding="ascii")


if __name__ == "__main__":
    main()
