#!/bin/bash
# tools/check_tools.sh TOOL... : fail naming the first tool not on PATH and what to do.
#   FLOW_HOME is checked too when `orfs` is named.
fail() { echo "error: $*" >&2; exit 1; }
for t in "$@"; do
    case "$t" in
        orfs)
            [ -n "$FLOW_HOME" ] || fail "FLOW_HOME is not set: export FLOW_HOME=<OpenROAD-flow-scripts>/flow (here /opt/orfs/flow)"
            [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME=$FLOW_HOME has no Makefile: point it at OpenROAD-flow-scripts' flow/ folder"
            [ -f "$FLOW_HOME/platforms/ihp-sg13g2/config.mk" ] || fail "$FLOW_HOME/platforms/ihp-sg13g2 is missing: this OpenROAD-flow-scripts has no ihp-sg13g2 platform"
            ;;
        PYTHON_EXE)
            [ -n "$PYTHON_EXE" ] || fail "PYTHON_EXE is not set: point it at a Python with the klayout module (the kit's run_drc.py needs it)"
            "$PYTHON_EXE" -c "import klayout.db" 2>/dev/null || fail "PYTHON_EXE=$PYTHON_EXE cannot import klayout.db"
            ;;
        *)
            command -v "$t" >/dev/null || fail "$t is not on PATH: install it (OpenROAD, Yosys and KLayout come with OpenROAD-flow-scripts) or add its folder to PATH"
            ;;
    esac
done
echo "tools: $* found"
