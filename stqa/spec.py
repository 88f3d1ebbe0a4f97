"""Load the project specification (spec/spec.yaml) and locate the kit."""
import os
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
SPEC_FILE = ROOT / "spec" / "spec.yaml"


def load(path=SPEC_FILE):
    with open(path) as f:
        return yaml.safe_load(f)


class KitError(RuntimeError):
    pass


def kit_root(name=None):
    """Path of the process kit under $PDK_ROOT; a missing $PDK_ROOT or kit is an error."""
    spec = load()
    name = name or spec["kit"]["name"]
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    k = Path(pdk_root) / name
    if not k.is_dir():
        raise KitError(f"no process kit '{name}' under PDK_ROOT={pdk_root}")
    return k


def build_dir():
    d = ROOT / "build"
    d.mkdir(exist_ok=True)
    return d
