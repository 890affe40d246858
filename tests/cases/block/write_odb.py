# ----------------------------------------------------------------------
# write_odb.py  a case DEF saved as an OpenROAD database
# ----------------------------------------------------------------------
# Run as: openroad -python -exit write_odb.py CASE.def OUT.odb LEF ...  (technology LEF first)

import sys

import openroad

source, target, *lefs = sys.argv[1:]
tech = openroad.Tech()
for lef in lefs:
    tech.readLef(lef)
design = openroad.Design(tech)
design.readDef(source)
design.writeDb(target)
