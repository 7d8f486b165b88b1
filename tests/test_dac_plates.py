"""Each DAC half's merged cap_cmim against the sum of its separate plates, by an AC run."""

import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
WEIGHTS = [1, 2, 4, 8, 16, 32, 64, 128, 256]
FREQUENCY = 1e6


def deck(corner):
    lines = [
        "DAC plates against their merged strip",
        f".lib {MODELS}/cornerCAP.lib {corner}",
        f".include {ROOT}/spice/drytwin_dac.spice",
        "vac drive 0 dc 0 ac 1",
    ]
    for plates in WEIGHTS:
        lines.append(f"vmerged_{plates} drive merged_{plates} 0")
        lines.append(f"xmerged_{plates} merged_{plates} 0 drytwin_dac_plates plates={plates}")
        lines.append(f"vseparate_{plates} drive separate_{plates} 0")
        for index in range(plates):
            lines.append(f"xplate_{plates}_{index} separate_{plates} 0 cap_cmim w=1.15u l=1.15u")
    lines += [f".ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", ".control", "run"]
    for plates in WEIGHTS:
        for kind in ("merged", "separate"):
            lines.append(f"let c_{kind}_{plates} = imag(i(v{kind}_{plates})) / (2 * pi * {FREQUENCY:g})")
            lines.append(f'echo "c_{kind}_{plates} = $&c_{kind}_{plates}"')
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitances(corner, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    if not MODELS.is_dir():
        pytest.fail(f"no kit models at {MODELS}")
    path = folder / "plates.sp"
    path.write_text(deck(corner))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=folder, timeout=120)
    found = dict(re.findall(r"(?m)^(c_\w+) = (\S+)$", result.stdout))
    if result.returncode != 0 or len(found) != 2 * len(WEIGHTS):
        pytest.fail(f"AC run failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return {name: abs(float(value)) for name, value in found.items()}


@pytest.mark.parametrize("corner", ["cap_typ", "cap_wcs", "cap_bcs"])
def test_merged_half_equals_its_plates(corner, tmp_path):
    values = capacitances(corner, tmp_path)
    unit = values["c_separate_1"]
    if corner == "cap_typ":
        # 1.5 fF/um2 on 1.3225 um2 and 0.04 fF/um on 4.6 um of edge
        assert unit == pytest.approx(2.16775e-15, rel=1e-3)
    for plates in WEIGHTS:
        merged = values[f"c_merged_{plates}"]
        separate = values[f"c_separate_{plates}"]
        assert separate == pytest.approx(plates * unit, rel=1e-6)
        assert merged == pytest.approx(separate, rel=1e-4), plates
