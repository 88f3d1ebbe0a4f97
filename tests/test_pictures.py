"""Tests of the layout pictures (tools/snapshot.py, mk/pictures.mk).

`make pictures` draws build/reports/<cell>.png for every cell of spec/spec.yaml and
build/reports/<block>.png of the routed block. The pictures are read here by this file's own
PNG decoder (zlib and the PNG row filters), not by KLayout. Missing or garbled inputs (GDS,
cell, prBoundary, the kit's layer properties, the specification's `pictures` keys) are applied
to copies under pytest's tmp_path and must fail with a message.

The committed reports/<name>.png must equal a fresh render: decoded pixels compared, at most
spec `pictures.max_differing_pixels` of them differing. PNG bytes are not the rule because a
different zlib may pack the same pixels into different bytes; on this machine two renders are
also byte-identical (test_two_renders_byte_identical).
"""
import copy
import os
import struct
import subprocess
import sys
import xml.etree.ElementTree as ET
import zlib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PY = os.environ.get("PYTHON_EXE") or sys.executable
SCRIPT = ROOT / "tools" / "snapshot.py"
BUILD = ROOT / "build"
PICS = BUILD / "reports"
COMMITTED = ROOT / "reports"
BLOCK_GDS = BUILD / "block" / "results" / "ihp-sg13g2" / "prbs7" / "base" / "6_final.gds"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from stqa import spec as stqa_spec  # noqa: E402
from stqa.check import load_rules  # noqa: E402
import snapshot  # noqa: E402

SPEC = stqa_spec.load()
P = SPEC["pictures"]
CELLS = list(SPEC["cells"])
BLOCK = SPEC["block"]["name"]


# ------------------------------------------------------------------ an independent PNG reader
def read_png(path):
    """(width, height, rows of (r, g, b) tuples) of an 8-bit RGB or RGBA, non-interlaced PNG."""
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n", f"{path}: not a PNG"
    pos, idat, ihdr = 8, b"", None
    while pos < len(data):
        n, kind = struct.unpack(">I4s", data[pos:pos + 8])
        body = data[pos + 8:pos + 8 + n]
        assert zlib.crc32(kind + body) == struct.unpack(">I", data[pos + 8 + n:pos + 12 + n])[0], \
            f"{path}: bad CRC in {kind}"
        if kind == b"IHDR":
            ihdr = struct.unpack(">IIBBBBB", body)
        elif kind == b"IDAT":
            idat += body
        elif kind == b"IEND":
            break
        pos += 12 + n
    assert ihdr, f"{path}: no IHDR"
    w, h, depth, ctype, _, _, interlace = ihdr
    assert depth == 8 and ctype in (2, 6) and interlace == 0, f"{path}: IHDR {ihdr} not read here"
    bpp = 3 if ctype == 2 else 4
    raw = zlib.decompress(idat)
    stride = w * bpp
    assert len(raw) == h * (stride + 1), f"{path}: {len(raw)} bytes of image data for {w} x {h}"
    rows, prev = [], bytearray(stride)
    for y in range(h):
        f = raw[y * (stride + 1)]
        line = bytearray(raw[y * (stride + 1) + 1:(y + 1) * (stride + 1)])
        for i in range(stride):
            a = line[i - bpp] if i >= bpp else 0
            b = prev[i]
            c = prev[i - bpp] if i >= bpp else 0
            if f == 1:
                line[i] = (line[i] + a) & 255
            elif f == 2:
                line[i] = (line[i] + b) & 255
            elif f == 3:
                line[i] = (line[i] + (a + b) // 2) & 255
            elif f == 4:
                pa, pb, pc = abs(b - c), abs(a - c), abs(a + b - 2 * c)
                pr = a if pa <= pb and pa <= pc else (b if pb <= pc else c)
                line[i] = (line[i] + pr) & 255
            else:
                assert f == 0, f"{path}: filter type {f}"
        rows.append([tuple(line[x * bpp:x * bpp + 3]) for x in range(w)])
        prev = line
    return w, h, rows


def rgb(hexcolour):
    v = int(hexcolour.lstrip("#"), 16)
    return (v >> 16) & 255, (v >> 8) & 255, v & 255


def differing_pixels(a, b):
    """Pixels that differ between two pictures (None when their sizes differ)."""
    wa, ha, ra = read_png(a)
    wb, hb, rb = read_png(b)
    if (wa, ha) != (wb, hb):
        return None
    return sum(1 for y in range(ha) for x in range(wa) if ra[y][x] != rb[y][x])


# ------------------------------------------------------------------ expected geometry
def boundary_layer():
    table, _ = load_rules()
    return tuple(table["layers"]["boundary"]["layer"])


def expected_view(gds, cell_name):
    """(box um, prBoundary box um, width px, height px) as the specification states them."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell_name)
    li = ly.find_layer(*boundary_layer())
    bnd = db.Region(c.begin_shapes_rec(li)).bbox()
    box = (c.bbox() + bnd).to_dtype(ly.dbu)
    g = P["margin"] * max(box.width(), box.height())
    box = box.enlarged(g, g)
    w = P["width_px"]
    return box, bnd.to_dtype(ly.dbu), w, round(w * box.height() / box.width())


def boundary_colour():
    """The frame colour of the boundary layer in the kit's layer properties (read as XML)."""
    lyp = stqa_spec.kit_root() / P["layer_properties"]
    want = "%d/%d" % boundary_layer()
    for p in ET.parse(lyp).getroot().iter("properties"):
        if (p.findtext("source") or "").split("@")[0].strip() == want:
            return rgb(p.findtext("frame-color"))
    pytest.fail(f"{lyp} has no entry for {want}")


def run(*args, env=None):
    return subprocess.run([PY, str(SCRIPT), *map(str, args)], cwd=ROOT, capture_output=True,
                          text=True, timeout=300, env=env)


# ------------------------------------------------------------------ fixtures
@pytest.fixture(scope="module")
def pictures():
    env = dict(os.environ, PYTHON_EXE=PY)
    p = subprocess.run(["make", "--no-print-directory", "pictures"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=1500)
    assert p.returncode == 0, f"make pictures exit {p.returncode}\n{p.stdout[-3000:]}\n{p.stderr[-3000:]}"
    out = {c: (PICS / f"{c}.png", BUILD / "cells" / f"{c}.gds", c) for c in CELLS}
    out[BLOCK] = (PICS / f"{BLOCK}.png", BLOCK_GDS, BLOCK)
    for name, (png, gds, _) in out.items():
        assert png.is_file(), f"make pictures wrote no {png}"
        assert gds.is_file(), f"no {gds}"
    return out


NAMES = CELLS + [BLOCK]


# ------------------------------------------------------------------ the pictures made
@pytest.mark.parametrize("name", NAMES)
def test_picture_size(pictures, name):
    png, gds, cell = pictures[name]
    box, _, w, h = expected_view(gds, cell)
    pw, ph, _ = read_png(png)
    assert (pw, ph) == (w, h), f"{png}: {pw} x {ph} px, the specification makes {w} x {h}"


@pytest.mark.parametrize("name", NAMES)
def test_picture_not_blank(pictures, name):
    png, _, _ = pictures[name]
    w, h, rows = read_png(png)
    bg = rgb(P["background"])
    drawn = sum(1 for r in rows for v in r if v != bg)
    colours = len({v for r in rows for v in r})
    assert drawn >= P["min_drawn_fraction"] * w * h, f"{png}: {drawn} of {w * h} pixels drawn"
    assert colours >= P["min_colours"], f"{png}: {colours} colours"


@pytest.mark.parametrize("name", NAMES)
def test_prboundary_in_view(pictures, name):
    """Each of the four prBoundary edges shows in the boundary layer's colour where the
    specification's box puts it (within one pixel), along at least a quarter of its length."""
    png, gds, cell = pictures[name]
    box, bnd, w, h = expected_view(gds, cell)
    _, _, rows = read_png(png)
    col = boundary_colour()
    sx, sy = w / box.width(), h / box.height()
    x0, x1 = (bnd.left - box.left) * sx, (bnd.right - box.left) * sx
    y0, y1 = (box.top - bnd.top) * sy, (box.top - bnd.bottom) * sy   # image rows run down
    assert 0 < x0 < x1 < w and 0 < y0 < y1 < h, f"{png}: prBoundary outside the picture"

    def hits(points):
        pts = list(points)
        n = 0
        for px, py in pts:
            if any(0 <= py + dy < h and 0 <= px + dx < w and rows[py + dy][px + dx] == col
                   for dx in (-1, 0, 1) for dy in (-1, 0, 1)):
                n += 1
        return n, len(pts)

    xs = range(int(x0) + 2, int(x1) - 1)
    ys = range(int(y0) + 2, int(y1) - 1)
    edges = {
        "left": hits((round(x0), y) for y in ys), "right": hits((round(x1), y) for y in ys),
        "top": hits((x, round(y0)) for x in xs), "bottom": hits((x, round(y1)) for x in xs),
    }
    weak = {k: v for k, v in edges.items() if v[0] < v[1] / 4}
    assert not weak, f"{png}: prBoundary edges not drawn where expected (hits, length): {weak}"


@pytest.mark.parametrize("name", NAMES)
def test_committed_picture_equals_fresh(pictures, name):
    png, _, _ = pictures[name]
    committed = COMMITTED / f"{name}.png"
    assert committed.is_file(), f"no committed {committed} (make pictures, then copy it there)"
    d = differing_pixels(committed, png)
    assert d is not None, f"{committed} and {png} differ in size"
    assert d <= P["max_differing_pixels"], f"{committed}: {d} pixels differ from a fresh render"


@pytest.mark.parametrize("name", NAMES)
def test_committed_picture_small(name):
    committed = COMMITTED / f"{name}.png"
    assert committed.is_file(), f"no committed {committed}"
    assert committed.stat().st_size <= P["max_bytes"], f"{committed}: {committed.stat().st_size} bytes"


@pytest.mark.parametrize("name", NAMES)
def test_two_renders_byte_identical(pictures, name, tmp_path):
    _, gds, cell = pictures[name]
    a, b = tmp_path / "a.png", tmp_path / "b.png"
    for out in (a, b):
        r = run("--gds", gds, "--cell", cell, "--out", out)
        assert r.returncode == 0, r.stderr
    assert a.read_bytes() == b.read_bytes()


# ------------------------------------------------------------------ the comparison rule itself
def _damaged_copy(src, dst, pixels):
    """A copy of a picture with the given pixels inverted (written by KLayout's PixelBuffer)."""
    import klayout.lay as lay
    pb = lay.PixelBuffer.read_png(str(src))
    for x, y in pixels:
        pb.set_pixel(x, y, pb.pixel(x, y) ^ 0x00FFFFFF)
    pb.write_png(str(dst))


def test_comparison_catches_one_pixel(pictures, tmp_path):
    png = pictures[CELLS[0]][0]
    w, h, _ = read_png(png)
    same, one = tmp_path / "same.png", tmp_path / "one.png"
    _damaged_copy(png, same, [])
    _damaged_copy(png, one, [(w // 2, h // 2)])
    assert differing_pixels(png, same) == 0
    d = differing_pixels(png, one)
    assert d == 1 and d > P["max_differing_pixels"]


def test_comparison_catches_size(pictures, tmp_path):
    import klayout.lay as lay
    png = pictures[CELLS[0]][0]
    w, h, _ = read_png(png)
    small = tmp_path / "small.png"
    lay.PixelBuffer(w, h - 1).write_png(str(small))
    assert differing_pixels(png, small) is None


# ------------------------------------------------------------------ missing and garbled inputs
def _fails(r, words):
    assert r.returncode != 0, f"exit 0:\n{r.stdout}\n{r.stderr}"
    assert "snapshot: ERROR" in r.stderr and words in r.stderr, r.stderr


def test_missing_gds_fails(tmp_path):
    out = tmp_path / "x.png"
    _fails(run("--gds", tmp_path / "none.gds", "--cell", CELLS[0], "--out", out), "no GDS file")
    assert not out.exists()


def test_garbled_gds_fails(tmp_path):
    g = tmp_path / "bad.gds"
    g.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    out = tmp_path / "x.png"
    _fails(run("--gds", g, "--cell", CELLS[0], "--out", out), "cannot read")
    assert not out.exists()


def test_missing_cell_fails(pictures, tmp_path):
    out = tmp_path / "x.png"
    _fails(run("--gds", pictures[CELLS[0]][1], "--cell", "nocell", "--out", out), "no cell nocell")
    assert not out.exists()


def _kit_copy(tmp_path, lyp_text=None):
    """A scratch PDK_ROOT holding the kit's name with only a layer properties file (or none)."""
    name = SPEC["kit"]["name"]
    lyp = tmp_path / "pdk" / name / P["layer_properties"]
    lyp.parent.mkdir(parents=True)
    if lyp_text is not None:
        lyp.write_text(lyp_text)
    return dict(os.environ, PDK_ROOT=str(tmp_path / "pdk"))


def _kit_lyp_text():
    return (stqa_spec.kit_root() / P["layer_properties"]).read_text()


def test_missing_layer_properties_fails(pictures, tmp_path):
    out = tmp_path / "x.png"
    r = run("--gds", pictures[CELLS[0]][1], "--cell", CELLS[0], "--out", out, env=_kit_copy(tmp_path))
    _fails(r, "no layer properties file")
    assert not out.exists()


def test_no_kit_fails(pictures, tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    _fails(run("--gds", pictures[CELLS[0]][1], "--cell", CELLS[0], "--out", tmp_path / "x.png",
               env=env), "no process kit")


def test_garbled_layer_properties_fails(pictures, tmp_path):
    env = _kit_copy(tmp_path, _kit_lyp_text()[:3000])   # cut off in the middle of an entry
    out = tmp_path / "x.png"
    _fails(run("--gds", pictures[CELLS[0]][1], "--cell", CELLS[0], "--out", out, env=env),
           "cannot read layer properties")
    assert not out.exists()


def test_copy_of_kit_layer_properties_passes(pictures, tmp_path):
    """The scratch kit with the kit's own file draws the same picture (the cases above fail
    for their damage, not for the scratch kit)."""
    env = _kit_copy(tmp_path, _kit_lyp_text())
    out = tmp_path / "x.png"
    r = run("--gds", pictures[CELLS[0]][1], "--cell", CELLS[0], "--out", out, env=env)
    assert r.returncode == 0, r.stderr
    assert differing_pixels(out, pictures[CELLS[0]][0]) == 0


def test_layer_missing_from_layer_properties_fails(pictures, tmp_path):
    """The kit's file with the Metal1 drawing entry (8/0) removed: a layer of the cell is not
    drawn, which fails."""
    root = ET.fromstring(_kit_lyp_text())
    gone = [p for p in root.findall("properties") if (p.findtext("source") or "").strip() == "8/0"]
    assert len(gone) == 1
    root.remove(gone[0])
    env = _kit_copy(tmp_path, ET.tostring(root, encoding="unicode"))
    out = tmp_path / "x.png"
    _fails(run("--gds", pictures[CELLS[0]][1], "--cell", CELLS[0], "--out", out, env=env),
           "draws no visible layer for 8/0 ")
    assert not out.exists()


def _planted_cell(path, name, boundary=True, shapes=((0, 0, 4800, 3780),)):
    """A scratch cell: a prBoundary box of 4.8 x 3.78 um and Metal1 boxes (dbu 0.001)."""
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(name)
    if boundary:
        c.shapes(ly.layer(*boundary_layer())).insert(db.Box(0, 0, 4800, 3780))
    for b in shapes:
        c.shapes(ly.layer(8, 0)).insert(db.Box(*b))
    ly.write(str(path))


def test_planted_cell_draws(tmp_path):
    g = tmp_path / "p.gds"
    _planted_cell(g, "pcell")
    r = run("--gds", g, "--cell", "pcell", "--out", tmp_path / "p.png")
    assert r.returncode == 0, r.stderr


def test_missing_prboundary_fails(tmp_path):
    g = tmp_path / "p.gds"
    _planted_cell(g, "pcell", boundary=False)
    out = tmp_path / "p.png"
    _fails(run("--gds", g, "--cell", "pcell", "--out", out), "has no prBoundary")
    assert not out.exists()


def test_nearly_blank_picture_fails(tmp_path):
    g = tmp_path / "p.gds"
    _planted_cell(g, "pcell", shapes=((2000, 1500, 2100, 1600),))   # one 0.1 um square
    out = tmp_path / "p.png"
    _fails(run("--gds", g, "--cell", "pcell", "--out", out), "nearly blank")
    assert not out.exists()


# ------------------------------------------------------------------ the blank limits, each side
def test_drawn_fraction_limit_each_side():
    w, h = 100, 100
    bg = 0xFF000000 | int(P["background"].lstrip("#"), 16)
    need = int(-(-P["min_drawn_fraction"] * w * h // 1))           # ceil
    colours = [0xFF000000 | (0x10 * k) for k in range(1, P["min_colours"])]
    def pix(n):
        px = [colours[i % len(colours)] for i in range(n)] + [bg] * (w * h - n)
        return px
    assert snapshot.judge(pix(need), w, h, bg, P)[0] == need
    with pytest.raises(snapshot.SnapshotError, match="nearly blank"):
        snapshot.judge(pix(need - 1), w, h, bg, P)


def test_colour_limit_each_side():
    w, h = 100, 100
    bg = 0xFF000000 | int(P["background"].lstrip("#"), 16)
    def pix(k):   # background and k - 1 other colours, every pixel drawn but those of bg
        others = [0xFF000000 | (0x10 * i) for i in range(1, k)]
        return [bg] + [others[i % len(others)] for i in range(w * h - 1)]
    assert snapshot.judge(pix(P["min_colours"]), w, h, bg, P)[1] == P["min_colours"]
    with pytest.raises(snapshot.SnapshotError, match="colours"):
        snapshot.judge(pix(P["min_colours"] - 1), w, h, bg, P)


@pytest.mark.parametrize("key", snapshot.KEYS)
def test_missing_spec_key_fails(key):
    spec = copy.deepcopy(SPEC)
    del spec["pictures"][key]
    with pytest.raises(snapshot.SnapshotError, match=key):
        snapshot.settings(spec)


def test_missing_spec_section_fails():
    spec = copy.deepcopy(SPEC)
    del spec["pictures"]
    with pytest.raises(snapshot.SnapshotError, match="no 'pictures' section"):
        snapshot.settings(spec)
