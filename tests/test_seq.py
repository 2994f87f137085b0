"""The sequencer's logic bench (tests/seq/tb_gemsa_seq.sv) in Icarus, run from pytest.

The bench checks itself and ends with "FAILURES = N" and "unknown_outputs = N"; any failure, any
unknown output, a missing simulator or a missing count fails the test (nothing is skipped).
"""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tests" / "seq" / "tb_gemsa_seq.sv", ROOT / "rtl" / "gemsa_seq.sv"]


def count(name, text):
    found = re.findall(rf"^{name} = (\d+)$", text, re.M)
    assert found, f"the bench printed no '{name} = N' line"
    return int(found[-1])


def test_seq_bench(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} (Icarus Verilog) is not installed"
    vvp = tmp_path / "tb_gemsa_seq.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, SOURCES)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=300)
    print(run.stdout)
    failures = count("FAILURES", run.stdout)
    unknown = count("unknown_outputs", run.stdout)
    print(f"sequencer bench: {failures} failures, {unknown} unknown outputs")
    assert run.returncode == 0, run.stderr
    assert failures == 0 and unknown == 0, "\n".join(
        line for line in run.stdout.splitlines() if line.startswith("FAIL"))
