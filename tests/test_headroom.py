# ============================================================================
# test_headroom.py  Saturation margin and held-code figures
# ============================================================================

import numpy as np
import pytest

from jeltia import measure, post

HEADER = " BSIM4v5: Berkeley Short Channel IGFET Model-4\n"


def show_table(devices):
    """ngspice 'show' layout: one block of columns, a row for each field."""
    names = [name for name, _ in devices]
    lines = [HEADER, "     device " + " ".join(names) + "\n",
             "      model " + " ".join(values.get("model", "m") for _, values in devices) + "\n"]
    for field in ("vds", "vdsat", "id", "l", "w"):
        lines.append(f"        {field} " + " ".join(f"{values[field]:g}" for _, values in devices) + "\n")
    return "".join(lines) + "\n"


def device(vds, vdsat, current=1e-4, length=0.5e-6, model="m", width=4e-6):
    return {"vds": vds, "vdsat": vdsat, "id": current, "l": length, "model": model, "w": width}


DEVICES = [
    ("m.xdut.xtia.xsnp.msky", device(0.30, 0.15)),
    ("m.xdut.xpa.xtail.msky", device(0.25, 0.17)),
    ("m.xdut.xbias.xmp4.msk", device(0.40, 0.16, -2e-5)),
    ("m.xdut.xcmp.xm1.msky1", device(0.01, 0.30)),
    ("m.xdut.xbias.xmns1.ms", device(0.00, 0.20)),
    ("m.xdut.xtia.x24.msky1", device(0.0, 0.06, 0.0)),
]


def run_headroom(tmp_path, capsys, devices):
    (tmp_path / "headroom.txt").write_text(show_table(devices))
    status = post.main(["headroom", "--dir", str(tmp_path)])
    out = capsys.readouterr().out
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in out.splitlines() if " = " in line)}
    return status, figures, out


@pytest.mark.parametrize("order", [1, -1])
def test_margin_is_the_smallest_biased_device(tmp_path, capsys, order):
    status, figures, out = run_headroom(tmp_path, capsys, DEVICES[::order])
    assert status == 0
    assert figures["margin_mv"] == pytest.approx(80.0, abs=1e-6)
    assert figures["devices"] == 3
    assert "xpa.xtail" in out


@pytest.mark.parametrize("order", [1, -1])
def test_mode_switches_of_the_drawn_stage_are_left_out(tmp_path, capsys, order):
    devices = DEVICES + [
        ("m.xdut.xtia.x28.msky1", device(-0.05, -0.60, -2.6e-4, 0.15e-6, "xdut.xtia.x28:pshort_", 5e-6)),
        ("m.xdut.xtia.x70.msky1", device(0.01, 0.40, 1e-6, 0.15e-6, "xdut.xtia.x70:nshort_", 1e-6)),
        ("m.xdut.xtia.x9.msky13", device(0.12, 0.07, 1e-5, 0.15e-6, "xdut.xtia.x9:nlowvt_m", 4e-6)),
    ]
    status, figures, out = run_headroom(tmp_path, capsys, devices[::order])
    assert status == 0
    assert figures["margin_mv"] == pytest.approx(50.0, abs=1e-6)
    assert figures["devices"] == 4
    assert "xtia.x9." in out


def test_short_wide_sink_of_the_drawn_stage_counts(tmp_path, capsys):
    devices = [("m.xdut.xtia.x12.msky1", device(0.09, 0.06, 1e-4, 0.15e-6, "xdut.xtia.x12:nshort_", 5e-6))]
    status, figures, _ = run_headroom(tmp_path, capsys, devices)
    assert status == 0
    assert figures["margin_mv"] == pytest.approx(30.0, abs=1e-6)


def test_pmos_margin_uses_magnitudes(tmp_path, capsys):
    pmos = [("m.xdut.xbias.xmp4.msk", device(-0.20, -0.17, -2e-5))]
    status, figures, _ = run_headroom(tmp_path, capsys, pmos)
    assert status == 0
    assert figures["margin_mv"] == pytest.approx(30.0, abs=1e-6)


def test_device_in_triode_gives_a_negative_margin(tmp_path, capsys):
    status, figures, _ = run_headroom(tmp_path, capsys, [("m.xdut.xbuf.xsp.msky1", device(0.10, 0.16))])
    assert status == 0
    assert figures["margin_mv"] == pytest.approx(-60.0, abs=1e-6)


def test_no_biased_device_fails(tmp_path, capsys):
    status, _, _ = run_headroom(tmp_path, capsys, [DEVICES[3]])
    assert status == 1


def test_missing_table_fails(tmp_path):
    assert post.main(["headroom", "--dir", str(tmp_path)]) == 1


def test_garbled_rows_fail(tmp_path):
    path = tmp_path / "headroom.txt"
    text = show_table(DEVICES[:2])
    path.write_text(text.replace("        vdsat 0.15 0.17", "        vdsat 0.15"))
    with pytest.raises(measure.MeasureError):
        measure.read_show(path, ("vds", "vdsat", "id"))
    path.write_text(text.replace("0.17", "nan?"))
    with pytest.raises(measure.MeasureError):
        measure.read_show(path, ("vds", "vdsat", "id"))
    path.write_text(text.replace("        id", "        gm"))
    with pytest.raises(measure.MeasureError):
        measure.read_show(path, ("vds", "vdsat", "id"))


def test_dcloop_devices_count_and_the_starved_twin_does_not(tmp_path, capsys):
    devices = [("m.xdut.xdc.xsp.msky13", device(0.40, 0.20)),
               ("m.xdut.xdc.xc.msky130", device(0.01, 0.20)),
               ("m.xdut.xdc.xqc.msky13", device(0.45, 0.00, 0.0))]
    status, figures, _ = run_headroom(tmp_path, capsys, devices)
    assert status == 0
    assert figures["margin_mv"] == pytest.approx(200.0, abs=1e-6)
    assert figures["devices"] == 1
