#!/usr/bin/env bash
# Installs what the build, the benches and the tests use. Safe to run again.
set -euo pipefail

# tools from Debian where the machine lacks them
missing=()
for tool in make ngspice iverilog xschem; do
  command -v "$tool" >/dev/null 2>&1 || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
  echo "setup: installing ${missing[*]} from Debian"
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

# the sign-off command is a tool of the project's machines, not a package
if ! command -v signoff >/dev/null 2>&1; then
  echo "setup: the signoff command is not on PATH; it comes with the machine" >&2
  exit 1
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "${PDK_ROOT}/ihp-sg13g2" ]; then
  echo "setup: PDK_ROOT must point at a kit folder holding ihp-sg13g2" >&2
  exit 1
fi

# Python packages the scripts and tests import: from PyPI, or from Debian where python3 is
# Debian's own and refuses pip installs (PEP 668)
if ! python3 -c 'import numpy, pytest, matplotlib' >/dev/null 2>&1; then
  if ! python3 -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib; then
    echo "setup: pip refused; installing Debian's python3 packages"
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-numpy python3-pytest python3-matplotlib
  fi
fi
python3 -c 'import numpy, pytest, matplotlib'

# KLayout's Python module for the layout scripts (PYTHON_EXE, as the kit's flow names it)
py=${PYTHON_EXE:-python3}
if ! "$py" -c 'import klayout.db, klayout.lay' >/dev/null 2>&1; then
  "$py" -m pip install --quiet --disable-pip-version-check klayout
fi
"$py" -c 'import klayout.db, klayout.lay'
