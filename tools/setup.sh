#!/usr/bin/env bash
# Install what the project uses. The EDA tools (KLayout, Magic, netgen, ngspice, Icarus, Yosys,
# OpenROAD, OpenSTA) and the process kit come with this kind of machine; their absence is an
# error here, never a skipped check.
set -euo pipefail
PY=${PYTHON_EXE:-/opt/eda/bin/python3}
need_apt=()
for c in make patch git; do command -v "$c" >/dev/null || need_apt+=("$c"); done
if [ ${#need_apt[@]} -gt 0 ]; then
  apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${need_apt[@]}"
fi
"$PY" -m pip install -q --disable-pip-version-check pytest pyyaml
missing=0
for c in klayout magic netgen ngspice iverilog yosys openroad sta; do
  if ! command -v "$c" >/dev/null; then echo "setup: missing tool: $c" >&2; missing=1; fi
done
"$PY" -c 'import klayout.db, yaml, pytest' || { echo "setup: $PY lacks klayout, yaml or pytest" >&2; missing=1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "setup: no ihp-sg13g2 kit under PDK_ROOT='${PDK_ROOT:-}'" >&2; missing=1; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "setup: no OpenROAD-flow-scripts at FLOW_HOME='${FLOW_HOME:-}'" >&2; missing=1; }
exit $missing
