#!/bin/bash
# Fail early, naming what is missing and what to do.
set -e
fail() { echo "error: $*" >&2; exit 1; }
[ -n "$PDK_ROOT" ] || fail "PDK_ROOT is not set: export PDK_ROOT=/opt/pdk (the folder that holds ihp-sg13g2)"
[ -d "$PDK_ROOT/ihp-sg13g2" ] || fail "$PDK_ROOT/ihp-sg13g2 not found: install IHP SG13G2 0.3.0 there"
bash "$(dirname "$0")/check_kit.sh" >/dev/null || exit 1
for t in python3.11 ngspice klayout; do command -v $t >/dev/null || fail "$t not on PATH"; done
[ -n "$PYTHON_EXE" ] || fail "PYTHON_EXE is not set: point it at a Python with the klayout module (the kit's run_drc.py needs it)"
"$PYTHON_EXE" -c "import klayout.db" 2>/dev/null || fail "PYTHON_EXE=$PYTHON_EXE cannot import klayout.db"
