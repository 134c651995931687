# ============================================================================
# test_plain.py  Plain input stage follows the cross-coupled one
# ============================================================================

import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def devices(path, subckt):
    lines, inside = [], False
    for line in (ROOT / path).read_text().splitlines():
        if line.lower().startswith(f".subckt {subckt} "):
            inside = True
        elif line.lower().startswith(".ends") and inside:
            return lines
        elif inside and line[:1].lower() == "x":
            lines.append(" ".join(line.split("$")[0].split()))
    raise AssertionError(f"{subckt} not found in {path}")


def test_plain_stage_is_tia_input_with_gates_on_the_bias_line():
    crossed = [line.replace(" gatep ", " VBCG ").replace(" gaten ", " VBCG ")
               for line in devices("spice/tia_input.spice", "tia_input")
               if not line.startswith(("xccp ", "xccn ", "xrgp ", "xrgn "))]
    assert devices("benches/plain.sp", "tia_plain") == crossed
