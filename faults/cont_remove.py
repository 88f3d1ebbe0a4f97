# DELIBERATE TEST BUG: this script damages a copy of a layout on purpose.
# It deletes a Cont shape that is the only contact between its GatPoly shape and its Metal1
# shape, so that a gate input is left floating. LVS must report the mismatch on the copy.
import sys

import klayout.db as db

CONT, POLY, M1 = (6, 0), (5, 0), (8, 0)


def damage(src, dst, cell_name):
    ly = db.Layout()
    ly.read(src)
    ly.flatten(ly.cell(cell_name).cell_index(), -1, True)
    top = ly.cell(cell_name)
    lc, lp, lm = (ly.layer(*l) for l in (CONT, POLY, M1))
    conts = [s for s in top.shapes(lc).each()]
    poly = db.Region(top.shapes(lp)).merged()
    m1 = db.Region(top.shapes(lm)).merged()
    allc = db.Region(top.shapes(lc))
    cands = []
    for s in conts:
        c = db.Region(s.polygon)
        p = poly.interacting(c)
        m = m1.interacting(c)
        if p.is_empty() or m.is_empty():
            continue
        n = allc.interacting(p).interacting(m).count()
        if n == 1:
            b = s.bbox()
            cands.append((b.left, b.bottom, s))
    if not cands:
        raise SystemExit("cont_remove: no lone gate contact found")
    cands.sort(key=lambda c: (c[0], c[1]))
    s = cands[0][2]
    box = str(s.bbox())
    top.shapes(lc).erase(s)
    ly.write(dst)
    return {"removed": box}


if __name__ == "__main__":
    print(damage(sys.argv[1], sys.argv[2], sys.argv[3]))
