"""Planted stqa cases of one rule family (called by tests/cases/stqa/make_cases.py).

add(case, b, ctx): case(name, must=[(rule, item)], must_not=[...], exact=..., entry=..., **draw
overrides) draws one case cell; b is make_cases.Base (geometry derived from the rule table).

Labels and pin shapes from the layout side (LABELS_*). A fault of a label is often LEF_PIN's
finding too (the LEF starts from the same label): those cases list both rules, and every other
rule their fault sets off, so that they stay exact. Cases whose layout tools/gen_lef.py refuses
(a label off its pin shape, a pin shape with no label or two) take the base cell's LEF.
"""
import klayout.db as db


def add(case, b, ctx):
    s = b.step
    P, G = ctx.power, ctx.ground
    W, H = b.W, b.H
    xm = W // 2 - (W // 2) % s
    sig = b.sig
    ax, ay = sig.center().x - sig.center().x % s, sig.center().y - sig.center().y % s
    um = ctx.um

    def shape_item(bx):
        return f"pin shape ({um(bx.left)},{um(bx.bottom)};{um(bx.right)},{um(bx.top)})"

    def labels(a=("A", ax, ay), extra=()):
        return [(P, xm, H), (G, xm, 0)] + ([a] if a else []) + list(extra)

    rails_ok = [("LABELS_OFF_PIN", P), ("LABELS_OFF_PIN", G)]

    # ---- LABELS_OFF_PIN: pin A's pin shape two steps inside its Metal1 drawing; its label one
    # step off the pin shape on each side (still on the Metal1), and on each edge (passes).
    # A label on no pin shape leaves its pin without a pin shape: LEF_PIN reports the label,
    # ACCESS_POINTS counts no access point, and the pin shape is left unlabelled.
    pin = db.Box(sig.left + 2 * s, sig.bottom + 2 * s, sig.right - 2 * s, sig.top - 2 * s)
    cx, cy = pin.center().x - pin.center().x % s, pin.center().y - pin.center().y % s
    for side, (x, y), (ex, ey) in (("left", (pin.left - s, cy), (pin.left, cy)),
                                   ("right", (pin.right + s, cy), (pin.right, cy)),
                                   ("down", (cx, pin.bottom - s), (cx, pin.bottom)),
                                   ("up", (cx, pin.top + s), (cx, pin.top))):
        case(f"labels_off_pin_{side}", lef="base", sig_pin=pin, labels=labels(("A", x, y)),
             must=[("LABELS_OFF_PIN", "A"), ("LEF_PIN", "A"), ("ACCESS_POINTS", "A"),
                   ("LABELS_PIN_UNLABELLED", shape_item(pin))], must_not=rails_ok)
        case(f"pass_labels_on_pin_edge_{side}", lef="base", sig_pin=pin, labels=labels(("A", ex, ey)))
    # the label one step off the Metal1 too (pin shape = drawing): its net is then empty, so
    # the LEF's antenna areas differ from the layout's
    case("labels_off_metal", lef="base", labels=labels(("A", sig.left - s, ay)),
         must=[("LABELS_OFF_PIN", "A"), ("LEF_PIN", "A"), ("ACCESS_POINTS", "A"),
               ("LABELS_PIN_UNLABELLED", shape_item(sig)), ("LEF_ANTENNA", "A gate"), ("LEF_ANTENNA", "A diff")],
         must_not=rails_ok)
    # the power label one step above its rail while pin A's label is on its shape
    case("labels_off_pin_vdd", lef="base", labels=[(P, xm, b.vdd[1] + s), (G, xm, 0), ("A", ax, ay)],
         must=[("LABELS_OFF_PIN", P), ("LEF_PIN", P), ("RAIL_NET", "top"),
               ("LABELS_PIN_UNLABELLED", shape_item(db.Box(0, b.vdd[0], W, b.vdd[1])))],
         must_not=[("LABELS_OFF_PIN", "A"), ("LABELS_OFF_PIN", G)])

    # ---- LABELS_NAME: pin A's label renamed (the LEF keeps PIN A); the rails' labels pass
    case("labels_renamed", lef="base", labels=labels(("AX", ax, ay)),
         must=[("LABELS_NAME", "AX"), ("LEF_PIN", "AX"), ("LEF_PIN", "A")],
         must_not=[("LABELS_NAME", P), ("LABELS_NAME", G)])

    # ---- LABELS_LAYER: the pin name A as a text on Metal1 drawing, Metal1 pin and Metal2 text
    # beside its Metal1 text label; the power name on the Metal1 pin layer; A's label on Metal1
    # drawing only; texts naming no pin on Metal2 text and TEXT (passes)
    lay = ctx.table["layers"]
    m2_text = (tuple(lay["metal2"]["layer"])[0], ctx.l_text[1])
    for tag, lnum in (("m1", ctx.l_m1), ("m1pin", ctx.l_pin), ("m2text", m2_text)):
        case(f"labels_layer_{tag}", extra_text=[(lnum, "A", ax, ay)], must=[("LABELS_LAYER", "A")],
             must_not=[("LABELS_LAYER", P), ("LABELS_LAYER", G)])
    case("labels_layer_vdd_pin", extra_text=[(ctx.l_pin, P, xm, H)], must=[("LABELS_LAYER", P)],
         must_not=[("LABELS_LAYER", "A"), ("LABELS_LAYER", G)])
    case("labels_layer_moved", lef="base", labels=labels(None), extra_text=[(ctx.l_m1, "A", ax, ay)],
         must=[("LABELS_LAYER", "A"), ("LEF_PIN", "A"), ("LABELS_PIN_UNLABELLED", shape_item(sig))])
    text_layer = (63, 0)  # TEXT drawing of the Layout Rules' layer table: notes, no pin names
    case("pass_labels_other_texts", extra_text=[(m2_text, "n1", ax, ay), (text_layer, "note", ax, ay)])

    # ---- LABELS_PIN_UNLABELLED: the internal Metal1 also drawn as a pin shape, no label
    case("labels_pin_unlabelled", lef="base", extra=[(ctx.l_pin, b.internal)],
         must=[("LABELS_PIN_UNLABELLED", shape_item(b.internal))],
         must_not=[("LABELS_PIN_UNLABELLED", shape_item(sig))])

    # ---- LABELS_TWO_NAMES: a label B on pin A's shape (the LEF gets a PIN B equal to PIN A),
    # written after and before A's label; A twice on its shape passes
    def copy_pin(new):
        def f(t):
            i = t.index("  PIN A\n")
            j = t.index("  END A\n") + len("  END A\n")
            blk = t[i:j].replace("  PIN A\n", f"  PIN {new}\n").replace("  END A\n", f"  END {new}\n")
            return t[:j] + blk + t[j:]
        return f
    bx, by = ax - 10 * s, ay - 10 * s
    for tag, lab in (("ab", labels(extra=[("B", bx, by)])),
                     ("ba", [(P, xm, H), (G, xm, 0), ("B", bx, by), ("A", ax, ay)])):
        case(f"labels_two_names_{tag}", lef="base", mutate=copy_pin("B"), labels=lab,
             must=[("LABELS_TWO_NAMES", "A,B")], must_not=[("LABELS_TWO_NAMES", P), ("LABELS_TWO_NAMES", G)])
    case("pass_labels_same_name_twice", labels=labels(extra=[("A", bx, by)]))
