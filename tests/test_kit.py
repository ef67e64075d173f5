"""Kit finder tests."""

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from piecewise_band_sizer.ngspice import SIGNOFF_OPTIONS
from piecewise_band_sizer.kit import KIT_NAME, Kit, KitError

PDK_ROOT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")

MODELS = "libs.tech/ngspice/models"

KIT_FILES = [
    f"{MODELS}/cornerHBT.lib",
    f"{MODELS}/cornerRES.lib",
    f"{MODELS}/cornerCAP.lib",
    f"{MODELS}/cornerMOShv.lib",
    f"{MODELS}/sg13g2_hbt_mod.lib",
    f"{MODELS}/sg13g2_hbt_mod_mismatch.lib",
    f"{MODELS}/resistors_mod.lib",
    f"{MODELS}/resistors_mod_mismatch.lib",
    f"{MODELS}/capacitors_mod.lib",
    f"{MODELS}/capacitors_mod_mismatch.lib",
    f"{MODELS}/sg13g2_moshv_mod.lib",
    f"{MODELS}/sg13g2_moshv_mod_mismatch.lib",
    f"{MODELS}/sg13g2_moshv_mismatch.lib",
    f"{MODELS}/sg13g2_svaricaphv_mod.lib",
    f"{MODELS}/sg13g2_svaricaphv_mod_mismatch.lib",
    "libs.tech/ngspice/.spiceinit",
    "libs.tech/ngspice/osdi/psp103.osdi",
    "libs.tech/ngspice/osdi/psp103_nqs.osdi",
    "libs.tech/ngspice/osdi/r3_cmc.osdi",
    "libs.tech/ngspice/osdi/mosvar.osdi",
    "libs.tech/klayout/tech/sg13g2.lyt",
    "libs.tech/magic/ihp-sg13g2.tech",
    "libs.tech/netgen/ihp-sg13g2_setup.tcl",
]


@pytest.fixture(scope="module")
def kit():
    return Kit(PDK_ROOT)


def make_fake_kit(root: Path, leave_out: str | None = None) -> Path:
    # Link each file on its own, so that removing one never touches the real kit
    for relative in KIT_FILES:
        if relative == leave_out:
            continue
        target = root / KIT_NAME / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        target.symlink_to(PDK_ROOT / KIT_NAME / relative)
    return root


def replace_in_kit_file(root: Path, relative: str, pattern: str, replacement: str) -> None:
    path = root / KIT_NAME / relative
    text = path.read_text()
    changed, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    assert count > 0, f"{pattern!r} not found in {relative}"
    path.unlink()
    path.write_text(changed)


# Real kit
def test_real_kit_paths(kit):
    root = PDK_ROOT / KIT_NAME
    assert kit.root == root
    assert kit.model_dir == root / "libs.tech/ngspice/models"
    assert kit.spiceinit.is_file()
    assert kit.klayout_path == root / "libs.tech/klayout"
    assert kit.klayout_technology == "sg13g2"
    assert kit.magic_tech_file == root / "libs.tech/magic/ihp-sg13g2.tech"
    assert kit.netgen_setup == root / "libs.tech/netgen/ihp-sg13g2_setup.tcl"
    assert kit.environment() == {"PDK_ROOT": str(PDK_ROOT), "PDK": "ihp-sg13g2"}


def test_real_kit_osdi_files(kit):
    names = [path.name for path in kit.osdi_files]
    assert names[:2] == ["psp103.osdi", "r3_cmc.osdi"]
    assert "mosvar.osdi" in names
    assert all(path.is_file() for path in kit.osdi_files)


def test_lib_lines_typical(kit):
    models = kit.model_dir
    assert kit.lib_lines() == [
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerMOShv.lib mos_tt",
    ]


def test_lib_lines_mismatch(kit):
    lines = kit.lib_lines(hbt="wcs", res="bcs", cap="wcs", mos="sf", mismatch=True)
    assert [line.split()[-1] for line in lines] == [
        "hbt_wcs_mismatch",
        "res_bcs_mismatch",
        "cap_wcs_mismatch",
        "mos_sf_mismatch",
    ]


@pytest.mark.parametrize(
    "corners",
    [{"hbt": "fast"}, {"res": "tt"}, {"cap": "stat"}, {"mos": "typ"}],
)
def test_lib_lines_unknown_corner(kit, corners):
    with pytest.raises(KitError, match="unknown"):
        kit.lib_lines(**corners)


def test_lib_lines_load_in_ngspice(kit, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"

    # Load the kit's OSDI models from the run folder's own .spiceinit
    init = ["set num_threads=1", "set rndseed=1"]
    init += [f"osdi '{path}'" for path in kit.osdi_files]
    (tmp_path / ".spiceinit").write_text("\n".join(init) + "\n")

    deck = ["* kit library check"]
    deck += kit.lib_lines(hbt="wcs", res="bcs", cap="typ", mos="ss")
    deck += [
        "vcc c 0 2",
        "vb b 0 0.85",
        "xq c b 0 0 npn13G2 Nx=8",
        "xr c r1 0 rppd w=1e-6 l=4e-6",
        "xc r1 0 cap_cmim w=5e-6 l=5e-6",
        "xm c b 0 0 sg13_hv_nmos w=1e-6 l=0.45e-6",
        ".op",
        ".control",
        "run",
        "print i(vcc)",
        ".endc",
        ".end",
    ]
    (tmp_path / "check.sp").write_text("\n".join(deck) + "\n")

    print("running ngspice on the kit's corner libraries")
    result = subprocess.run(
        [ngspice, "-b", "check.sp"],
        cwd=tmp_path,
        capture_output=True,
        text=True,
        timeout=120,
        env={**os.environ, **kit.environment()},
    )
    assert result.returncode == 0, result.stdout + result.stderr
    match = re.search(r"^i\(vcc\) = (\S+)", result.stdout, re.MULTILINE)
    assert match, result.stdout
    assert float(match.group(1)) < 0


# Finding the kit
def test_pdk_root_from_environment(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(PDK_ROOT))
    assert Kit().pdk_root == PDK_ROOT


@pytest.mark.parametrize("value", [None, ""])
def test_pdk_root_unset(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        Kit()


def test_pdk_root_not_a_folder(tmp_path):
    with pytest.raises(KitError, match="PDK_ROOT .*absent"):
        Kit(tmp_path / "absent")


def test_kit_folder_missing(tmp_path):
    with pytest.raises(KitError, match=r"kit folder .*ihp-sg13g2 is missing"):
        Kit(tmp_path)


def test_unknown_kit_refused():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        Kit(PDK_ROOT, name="nokit")


# Fake kit trees
def test_fake_kit_loads(tmp_path):
    kit = Kit(make_fake_kit(tmp_path))
    assert kit.lib_lines(mismatch=True)[0].endswith("hbt_typ_mismatch")


@pytest.mark.parametrize("relative", KIT_FILES)
def test_missing_kit_file(tmp_path, relative):
    root = make_fake_kit(tmp_path, leave_out=relative)
    print(f"kit without {relative}")
    with pytest.raises(KitError) as caught:
        Kit(root)
    assert Path(relative).name in str(caught.value)


def test_missing_magic_tech_names_fallback(tmp_path):
    root = make_fake_kit(tmp_path, leave_out="libs.tech/magic/ihp-sg13g2.tech")
    with pytest.raises(KitError) as caught:
        Kit(root)
    message = str(caught.value)
    assert "klayout-pex" in message
    assert "--pex klayout" in message
    assert "Python 3.12" in message


def test_missing_model_folder(tmp_path):
    (tmp_path / KIT_NAME / "libs.tech/ngspice/osdi").mkdir(parents=True)
    with pytest.raises(KitError, match="ngspice model folder .*models is missing"):
        Kit(tmp_path)


@pytest.mark.parametrize(
    "library, section",
    [
        ("cornerHBT.lib", "hbt_bcs"),
        ("cornerRES.lib", "res_wcs_mismatch"),
        ("cornerCAP.lib", "cap_typ"),
        ("cornerMOShv.lib", "mos_fs"),
    ],
)
def test_missing_section(tmp_path, library, section):
    root = make_fake_kit(tmp_path)
    replace_in_kit_file(
        root, f"{MODELS}/{library}", rf"^(\.LIB|\.ENDL) {section}\s*$", rf"\1 {section}_renamed"
    )
    with pytest.raises(KitError) as caught:
        Kit(root)
    assert f"section {section} is missing" in str(caught.value)
    assert library in str(caught.value)


def test_wrong_klayout_technology(tmp_path):
    root = make_fake_kit(tmp_path)
    replace_in_kit_file(
        root, "libs.tech/klayout/tech/sg13g2.lyt", r"<name>sg13g2</name>", "<name>nokit</name>"
    )
    with pytest.raises(KitError, match="names 'nokit', not sg13g2"):
        Kit(root)


def test_missing_osdi_named_by_spiceinit(tmp_path):
    root = make_fake_kit(tmp_path)
    replace_in_kit_file(
        root, "libs.tech/ngspice/.spiceinit", r"mosvar\.osdi", "nokit.osdi"
    )
    with pytest.raises(KitError, match="nokit.osdi is missing"):
        Kit(root)


def test_own_runs_use_the_signoff_spice_options():
    config = tomllib.loads((Path(__file__).resolve().parents[1] / "signoff" / "embedded_amp.toml").read_text())
    assert config["spice"]["options"] == SIGNOFF_OPTIONS
