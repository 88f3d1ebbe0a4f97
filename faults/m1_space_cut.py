# DELIBERATE TEST BUG: this script damages a copy of a layout on purpose.
# It widens one Metal1 shape towards its nearest Metal1 neighbour so that the gap becomes
# 0.005 um (one grid step) narrower than rule M1.b (SG13G2 Layout Rules, Rev. 0.4, section 5.16:
# Min. Metal1 space or notch 0.18 um). The kit DRC gate must report M1.b on the copy.
import sys

import klayout.db as db

M1 = (8, 0)
M1_B_UM = 0.18
STEP_UM = 0.005


def damage(src, dst, cell_name):
    ly = db.Layout()
    ly.read(src)
    top = ly.cell(cell_name)
    li = ly.layer(*M1)
    dbu = ly.dbu
    rule = round(M1_B_UM / dbu)
    reg = db.Region(top.begin_shapes_rec(li)).merged()
    pairs = reg.space_check(rule + round(0.2 / dbu), False, db.Metrics.Projection)
    cands = []
    for ep in pairs.each():
        e1, e2 = ep.first, ep.second
        d = round(ep.distance())
        if d < rule:
            continue
        # only parallel, facing edges of a clean gap: widen across the gap
        if e1.dx() != 0 and e1.dy() != 0:
            continue
        cands.append((d, e1.bbox().left, e1.bbox().bottom, e1, e2))
    if not cands:
        raise SystemExit("m1_space_cut: no Metal1 gap found to cut")
    cands.sort(key=lambda c: (c[0], c[1], c[2]))
    d, _, _, e1, e2 = cands[0]
    grow = d - (rule - round(STEP_UM / dbu))
    b1, b2 = e1.bbox(), e2.bbox()
    if e1.dy() == 0:  # horizontal facing edges: grow vertically
        x0, x1 = max(b1.left, b2.left), min(b1.right, b2.right)
        if x1 - x0 <= 0:
            x0, x1 = b1.left, b1.right
        y = b1.bottom
        sign = 1 if b2.bottom > y else -1
        box = db.Box(x0, min(y, y + sign * grow), x1, max(y, y + sign * grow))
    else:
        y0, y1 = max(b1.bottom, b2.bottom), min(b1.top, b2.top)
        if y1 - y0 <= 0:
            y0, y1 = b1.bottom, b1.top
        x = b1.left
        sign = 1 if b2.left > x else -1
        box = db.Box(min(x, x + sign * grow), y0, max(x, x + sign * grow), y1)
    top.shapes(li).insert(box)
    ly.write(dst)
    return {"gap_um": (rule - round(STEP_UM / dbu)) * dbu, "box": str(box)}


if __name__ == "__main__":
    print(damage(sys.argv[1], sys.argv[2], sys.argv[3]))
