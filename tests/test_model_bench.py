"""The model bench's reading of the kit's MIM capacitance and its kT/C."""

import os
import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

from model import bench

MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"

CORNERS = """* capacitor corners
.LIB cap_typ
.param cap_carea = 1.5E-15
.include mod.lib
.ENDL cap_typ

.LIB cap_wcs
.param cap_carea = 1.1*1.5E-15
.include mod.lib
.ENDL cap_wcs

.LIB cap_stat
.param cap_carea_norm = 1.5E-15
.include stat.lib
.include mod.lib
.ENDL cap_stat

.LIB cap_bare
.param cap_carea = 0.9*1.5E-15
.include stat.lib
.ENDL cap_bare
"""

MODEL = """* capacitors
.model rsil_core R (TC1=1e-3)
.model cmim_core C (TC1=3.6E-6 TC2=2E-9 TNOM=27 CJ=cap_carea CJSW=40E-18)
"""


@pytest.fixture
def kit(tmp_path):
    (tmp_path / "cornerCAP.lib").write_text(CORNERS)
    (tmp_path / "mod.lib").write_text(MODEL)
    (tmp_path / "stat.lib").write_text(".param mc_cap_carea = 'gauss(cap_carea_norm, 0.033, 3)'\n")
    return tmp_path


def header(folder, section):
    return f"* corner\n.lib {folder}/cornerMOSlv.lib mos_tt\n.lib {folder}/cornerCAP.lib {section}\n.temp 27\n"


def test_corner_sets_the_plate(kit):
    typical = bench.plate_farad(header(kit, "cap_typ"))
    assert typical == pytest.approx(1.5e-15 * 1.15 ** 2 + 40e-18 * 4 * 1.15)
    # the area part grows by 10% in the worst case, the edge part stays
    assert bench.plate_farad(header(kit, "cap_wcs")) - typical == pytest.approx(0.15e-15 * 1.15 ** 2)


def test_header_without_a_usable_corner_fails(kit):
    for section in ("cap_stat", "cap_bare", "cap_none"):
        with pytest.raises(ValueError):
            bench.plate_farad(header(kit, section))
    with pytest.raises(ValueError):
        bench.plate_farad("* corner\n.temp 27\n")
    with pytest.raises(OSError):
        bench.plate_farad(header(kit / "missing", "cap_typ"))


def test_arithmetic_takes_plain_numbers_only():
    assert bench.arithmetic("0.9*1.5E-15") == pytest.approx(1.35e-15)
    assert bench.arithmetic("'-2e-3/4'") == pytest.approx(-0.5e-3)
    for text in ("mc_cap_carea", "gauss(1, 2, 3)", "1.5e-15 +", ""):
        with pytest.raises(ValueError):
            bench.arithmetic(text)


def test_ktc_falls_with_the_plate():
    plates = {("p", bit): 2 ** bit for bit in range(9)} | {("n", bit): 2 ** bit for bit in range(9)}
    small = bench.ktc_noise(plates, 27.0, 2.0e-15)
    # 1022 plates of 2 fF a side: sqrt(2 k T / 2.044 pF)
    assert small == pytest.approx(np.sqrt(2 * bench.BOLTZMANN * 300.15 / 2.044e-12))
    assert bench.ktc_noise(plates, 27.0, 8.0e-15) == pytest.approx(small / 2)


@pytest.mark.parametrize("section", ["cap_typ", "cap_wcs", "cap_bcs"])
def test_plate_matches_the_kit_in_an_ac_run(section, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    deck = "\n".join([
        "one MIM plate",
        f".lib {MODELS}/cornerCAP.lib {section}",
        "vac drive 0 dc 0 ac 1",
        "xplate drive 0 cap_cmim w=1.15u l=1.15u",
        ".ac lin 1 1meg 1meg",
        ".control",
        "run",
        "let plate = imag(i(vac)) / (2 * pi * 1e6)",
        'echo "plate = $&plate"',
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    (tmp_path / "plate.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "plate.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = re.search(r"(?m)^plate = (\S+)", result.stdout)
    assert found, result.stdout + result.stderr
    plate = bench.plate_farad(f".lib {MODELS}/cornerCAP.lib {section}\n")
    assert abs(float(found.group(1))) == pytest.approx(plate, rel=1e-3)
