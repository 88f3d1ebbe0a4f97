#!/usr/bin/env python3
"""Print one value of spec/spec.yaml by its dotted key (for Makefiles); exit 1 if absent.

  specvar.py corners.typ.liberty        ->  views/lib/stqa_typ_1p20V_27C.lib
  specvar.py --path corners.typ.liberty ->  the same, made absolute from the project root
  specvar.py --keys corners              ->  typ slow fast (the keys of a mapping, in order)
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from stqa import spec as stqa_spec  # noqa: E402


def get(key, spec=None):
    v = spec if spec is not None else stqa_spec.load()
    for part in key.split("."):
        if not isinstance(v, dict) or part not in v:
            raise KeyError(f"spec/spec.yaml has no '{key}' (missing '{part}')")
        v = v[part]
    return v


def main(argv):
    absolute = "--path" in argv
    list_keys = "--keys" in argv
    keys = [a for a in argv if a not in ("--path", "--keys")]
    if len(keys) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        v = get(keys[0])
    except KeyError as e:
        print(f"ERROR {e}", file=sys.stderr)
        return 1
    if list_keys:
        if not isinstance(v, dict) or not v:
            print(f"ERROR spec/spec.yaml: '{keys[0]}' is not a mapping with keys", file=sys.stderr)
            return 1
        print(" ".join(v))
        return 0
    print(ROOT / v if absolute else v)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
