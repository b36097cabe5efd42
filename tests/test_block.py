# ------------------------------------------------------------------------
# test_block.py  function of the routed block's netlists
# ------------------------------------------------------------------------
import glob
import os
import re
import shutil
import subprocess

import pytest

ROOT     = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE   = os.path.join(ROOT, "block", "sg13dp_block.v")
ROUTED   = os.path.join(ROOT, "build", "block", "results", "ihp-sg13g2",
                        "sg13dp_block", "base", "6_final.v")
BENCH    = os.path.join(ROOT, "tests", "cases", "block_tb.v")
VECTORS  = 2005
SUMMARY  = re.compile(r"^block_tb: (\d+) vectors, (\d+) errors$")


class BenchError(Exception):
    pass


# ========================================================================
# Bench
# ========================================================================
def summary(text):
    found = [SUMMARY.match(line) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise BenchError(f"{len(found)} summary lines in the bench output, not one")
    return int(found[0].group(1)), int(found[0].group(2))


def kit_models(folder):
    # Icarus refuses the kit's ifnone edge paths, so a copy without the
    # specify blocks is simulated. The block is checked for function only.
    kit = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2",
                       "libs.ref", "sg13g2_stdcell", "verilog")
    cells = os.path.join(kit, "sg13g2_stdcell.v")
    primitives = os.path.join(kit, "sg13g2_udp.v")
    for path in (cells, primitives):
        if not os.path.isfile(path):
            raise BenchError(f"kit model {path} is missing")
    text = open(cells).read()
    stripped, count = re.subn(r"^\s*specify\b.*?^\s*endspecify\b", "", text,
                              flags=re.S | re.M)
    if count == 0:
        raise BenchError("no specify block found in the kit's models")
    copy = os.path.join(folder, "sg13g2_stdcell.v")
    with open(copy, "w") as handle:
        handle.write(stripped)
    return [copy, primitives]


def simulate(netlist, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    if not os.path.isfile(netlist):
        raise BenchError(f"netlist {netlist} is missing")
    views = sorted(glob.glob(os.path.join(ROOT, "verilog", "sg13dp_*.v")))
    if not views:
        raise BenchError("no sg13dp Verilog views")

    image = os.path.join(folder, "block_tb.vvp")
    command = ["iverilog", "-g2012", "-o", image, BENCH, netlist] + views + kit_models(folder)
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()[:2000]}")

    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=folder)
    if run.returncode != 0:
        raise BenchError(f"vvp failed: {run.stderr.strip()[:2000]}")
    return summary(run.stdout)


def faulty_copy(folder, old, new):
    text = open(SOURCE).read()
    assert text.count(old) == 1, old
    path = os.path.join(folder, "sg13dp_block.v")
    with open(path, "w") as handle:
        handle.write(text.replace(old, new))
    return path


# ========================================================================
# Netlists
# ========================================================================
def test_source_netlist_sums(tmp_path):
    assert simulate(SOURCE, str(tmp_path)) == (VECTORS, 0)


def test_routed_netlist_sums(tmp_path):
    if not os.path.isfile(ROUTED):
        pytest.fail(f"{os.path.relpath(ROUTED, ROOT)} is missing; run make block")
    assert simulate(ROUTED, str(tmp_path)) == (VECTORS, 0)


# ========================================================================
# Faults the bench must see
# ========================================================================
def test_carry_taken_from_wrong_bit_fails(tmp_path):
    path = faulty_copy(str(tmp_path), ".CI(c[i])", ".CI(k[i])")
    vectors, errors = simulate(path, str(tmp_path))
    assert vectors == VECTORS and errors > 0


def test_strobe_gate_ignoring_en_fails(tmp_path):
    path = faulty_copy(str(tmp_path), ".EN(en_in)", ".EN(1'b1)")
    vectors, errors = simulate(path, str(tmp_path))
    assert vectors == VECTORS and errors > 0


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        simulate(str(tmp_path / "absent.v"), str(tmp_path))


def test_netlist_that_does_not_compile_fails(tmp_path):
    path = faulty_copy(str(tmp_path), "sg13g2_buf_2   u_out_up", "sg13g2_buf_9   u_out_up")
    with pytest.raises(BenchError, match="iverilog failed"):
        simulate(path, str(tmp_path))


@pytest.mark.parametrize("text", [
    "",
    "block_tb: 2005 vectors, errors\n",
    "block_tb: 2005 vectors, 0 errors\nblock_tb: 2005 vectors, 0 errors\n",
    "block_tb: 2005 vectors, 0 errors trailing\n",
])
def test_garbled_summary_fails(text):
    with pytest.raises(BenchError):
        summary(text)


def test_summary_reads_counts():
    assert summary("noise\nblock_tb: 17 vectors, 3 errors\n") == (17, 3)
