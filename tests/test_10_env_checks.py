"""Issue 7: the errors a user meets are clear -- wrong kit version, missing PDK_ROOT, a
missing tool or OpenROAD-flow-scripts -- each named with what to do."""
import os
import subprocess
from pathlib import Path

from palet import orfs_example

ROOT = Path(__file__).resolve().parent.parent
LIST = ROOT / "tools" / "kit-ihp-sg13g2-0.3.0.sha256"


def _run(script, *args, **env):
    e = dict(os.environ)
    for k, v in env.items():
        if v is None:
            e.pop(k, None)
        else:
            e[k] = v
    return subprocess.run(["bash", str(ROOT / "tools" / script), *args], capture_output=True, text=True, env=e)


def _kit_files():
    return [ln.split()[1] for ln in LIST.read_text().splitlines() if ln and not ln.startswith("#")]


def test_installed_kit_is_the_named_version():
    p = _run("check_kit.sh")
    assert p.returncode == 0 and "IHP SG13G2 0.3.0" in p.stdout, p.stderr


def _fake_kit(tmp_path, changed=None):
    """A kit tree of links to the real files, with one file replaced by an edited copy."""
    real = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    for rel in _kit_files():
        dst = tmp_path / "ihp-sg13g2" / rel
        dst.parent.mkdir(parents=True, exist_ok=True)
        if rel == changed:
            dst.write_bytes((real / rel).read_bytes() + b"\n")
        else:
            dst.symlink_to(real / rel)
    return tmp_path


def test_other_kit_version_is_named(tmp_path):
    rel = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    p = _run("check_kit.sh", PDK_ROOT=str(_fake_kit(tmp_path, changed=rel)))
    assert p.returncode == 1
    assert rel in p.stderr and "0.3.0" in p.stderr and "install" in p.stderr, p.stderr
    assert _run("check_kit.sh", PDK_ROOT=str(_fake_kit(tmp_path / "b"))).returncode == 0


def test_missing_pdk_root_is_named(tmp_path):
    p = _run("check_kit.sh", PDK_ROOT=None)
    assert p.returncode == 1 and "PDK_ROOT is not set" in p.stderr
    p = _run("check_kit.sh", PDK_ROOT=str(tmp_path))
    assert p.returncode == 1 and f"{tmp_path}/ihp-sg13g2 not found" in p.stderr


def test_missing_tool_and_flow_home_are_named(tmp_path):
    p = _run("check_tools.sh", "klayout", "palet-no-such-tool")
    assert p.returncode == 1 and "palet-no-such-tool is not on PATH" in p.stderr
    p = _run("check_tools.sh", "orfs", FLOW_HOME=None)
    assert p.returncode == 1 and "FLOW_HOME is not set" in p.stderr
    p = _run("check_tools.sh", "orfs", FLOW_HOME=str(tmp_path))
    assert p.returncode == 1 and "no Makefile" in p.stderr
    p = _run("check_tools.sh", "PYTHON_EXE", PYTHON_EXE=None)
    assert p.returncode == 1 and "PYTHON_EXE is not set" in p.stderr


def test_example_netlist_uses_det_flops_and_kit_cells():
    masters = orfs_example.netlist_masters()
    assert {"palet_fstspcdet_1", "palet_tspcsdet_1", "palet_sdet_1", "palet_inv_1", "palet_buf_2"} <= set(masters)
    text = (orfs_example.EXAMPLE / "palet_example.v").read_text()
    assert "sg13g2_dfrbp_1" in text and "sg13g2_nand2_1" in text
