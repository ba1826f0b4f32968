# Run by openroad -python on the database of router_access.tcl. Every
# instance there has its own cell, so the access points of a master pin
# all belong to that one instance.
import os
import odb

database = odb.dbDatabase.create()
odb.read_db(database, os.environ["ROUTER_ODB"])
block = database.getChip().getBlock()

rows = {}
stored = int(os.environ["ROUTER_POINTS"])
found = 0
identifier = 0
while found < stored:
    if identifier > 10 * stored + 1000:
        raise SystemExit("access points: found %d of %d" % (found, stored))
    point = odb.dbAccessPoint.getAccessPoint(block, identifier)
    identifier += 1
    if point is None or point.getMPin() is None:
        continue
    found += 1
    mterm = point.getMPin().getMTerm()
    key = (mterm.getMaster().getName(), mterm.getName())
    rows.setdefault(key, set()).add(point.getPoint()[1])

for inst in block.getInsts():
    for iterm in inst.getITerms():
        mterm = iterm.getMTerm()
        if mterm.getSigType() in ("POWER", "GROUND"):
            continue
        key = (inst.getMaster().getName(), mterm.getName())
        tracks = " ".join(str(y) for y in sorted(rows.get(key, ())))
        print("access %s %s %s %s" % (key[0], inst.getOrient(), key[1], tracks))
print("access end")
