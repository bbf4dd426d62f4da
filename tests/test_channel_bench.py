"""Channel bench"""

import subprocess
import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parent.parent / "benches" / "channel.py"


def test_bench_outside_signoff_fails(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, str(BENCH)], env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    assert "SIGNOFF_HEADER, SIGNOFF_NETLIST not set" in done.stderr


def test_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    environment = {"PATH": "/usr/bin:/bin:/usr/local/bin", "SIGNOFF_DIR": str(tmp_path), "PDK_ROOT": "/nowhere",
                   "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "none.spice")}
    done = subprocess.run([sys.executable, str(BENCH)], env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    assert "channel_loss_db" not in done.stdout
