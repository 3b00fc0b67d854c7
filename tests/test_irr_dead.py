# ==============================================================================
# test_irr_dead.py    The irr bench gives no figure for a dead macro
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import budiq_bench as bench_tools


def test_bias_held_off_gives_no_irr(tmp_path):
    models = bench_tools.kit_path("libs.tech/ngspice", "ngspice models")

    # The typical corner, loaded the way signoff loads it for a command bench
    header = tmp_path / "header.spice"
    header.write_text("\n".join([
        f".lib {models}/models/cornerMOSlv.lib mos_tt",
        f".lib {models}/models/cornerRES.lib res_typ",
        f".lib {models}/models/cornerCAP.lib cap_typ",
        f".lib {models}/models/cornerDIO.lib dio_tt",
        ".temp 27", ".param vdd=1.2", ""]))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in ("budiq_lna", "budiq_qgen", "budiq_bias")))
    osdi = sorted((models / "osdi").glob("*.osdi"))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in osdi))

    environment = os.environ | {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                                "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"}
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "irr_bench.py"), "--en-low"], env=environment,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    iref = re.search(r"(?m)^iref_ua = (\S+)", done.stdout)
    assert iref and float(iref[1]) < 10
    assert not re.search(r"(?m)^irr_db =", done.stdout)
    assert "withheld" in done.stdout
