# ============================================================================
# test_ktc.py  Noise integral and solver against kT/C
# ============================================================================

import os
import pathlib
import subprocess

import pytest

from jeltia import post

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIB = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def test_poly_rc_gives_ktc(tmp_path, capsys):
    deck = (ROOT / "benches" / "ktc.sp").read_text().splitlines()
    header = [deck[0], f'.lib "{LIB}" tt', ".temp 27"]
    (tmp_path / "ktc.sp").write_text("\n".join(header + deck[1:]) + "\n")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "ktc.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    assert "SPARSE" in result.stdout + result.stderr
    assert post.main(["ktc", "--dir", str(tmp_path), "--temp", "27", "--cap-ff", "1000"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ktc_noise_uv"]) == pytest.approx(64.37, rel=0.02)
