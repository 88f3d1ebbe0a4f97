#!/usr/bin/env python3
"""A stand-in for the kit's run_drc.py in the benchmark's tests (tests/test_stqa_rdb.py), so they
never start the real DRC. Takes the arguments signoff/drc.py gives the kit script. The
environment variable FAKE_DRC_MODE says what it does:
  clean  writes <stem>_<topcell>_full.lyrdb with one checked rule and no item, prints the kit
         script's completion and pass lines, exits 0;
  crash  prints a Python traceback and exits 1 without writing a result.
"""
import os
import sys
from pathlib import Path


def main(argv):
    args = dict(a[2:].split("=", 1) for a in argv if a.startswith("--") and "=" in a)
    mode = os.environ.get("FAKE_DRC_MODE", "crash")
    if mode != "clean":
        print("Traceback (most recent call last):\n  File \"run_drc.py\", line 1\nRuntimeError: fake DRC crash")
        return 1
    stem = Path(args["path"]).name.split(".")[0]
    cell = args["topcell"]
    out = Path(args["run_dir"]) / f"{stem}_{cell}_full.lyrdb"
    out.write_text(f"""<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>fake</description>
 <top-cell>{cell}</top-cell>
 <categories>
  <category><name>M1.a</name><description>fake rule</description></category>
 </categories>
 <cells><cell><name>{cell}</name></cell></cells>
 <items>
 </items>
</report-database>
""")
    print("KLayout DRC run for tables 'main' completed")
    print("KLayout DRC run for maximum ruleSet completed")
    print("KLayout DRC Check Passed")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
