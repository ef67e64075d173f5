"""SG13G2 kit paths."""

from __future__ import annotations

import os
import re
from pathlib import Path

KIT_NAME = "ihp-sg13g2"
KLAYOUT_TECHNOLOGY = "sg13g2"

CORNER_LIBRARIES = {
    "hbt": "cornerHBT.lib",
    "res": "cornerRES.lib",
    "cap": "cornerCAP.lib",
    "mos": "cornerMOShv.lib",
}

CORNERS = {
    "hbt": ("typ", "bcs", "wcs"),
    "res": ("typ", "bcs", "wcs"),
    "cap": ("typ", "bcs", "wcs"),
    "mos": ("tt", "ss", "ff", "sf", "fs"),
}

DEVICES = {
    "npn": "npn13G2",
    "resistor": "rppd",
    "capacitor": "cap_cmim",
    "nmos": "sg13_hv_nmos",
    "pmos": "sg13_hv_pmos",
    "ptap": "ptap1",
    "ntap": "ntap1",
}

REQUIRED_OSDI = ("psp103.osdi", "r3_cmc.osdi")

MAGIC_FALLBACK = (
    "klayout-pex can extract the layout instead "
    "(--pex klayout, installed in a Python 3.12 venv)"
)


class KitError(RuntimeError):
    pass


def section_name(group: str, corner: str, mismatch: bool = False) -> str:
    if group not in CORNERS:
        raise KitError(f"unknown corner group {group!r}, expected one of {', '.join(CORNERS)}")
    if corner not in CORNERS[group]:
        raise KitError(
            f"unknown {group} corner {corner!r}, expected one of {', '.join(CORNERS[group])}"
        )
    return f"{group}_{corner}" + ("_mismatch" if mismatch else "")


class Kit:
    def __init__(self, pdk_root: str | Path | None = None, name: str = KIT_NAME):
        # Refuse other kits first
        if name != KIT_NAME:
            raise KitError(f"unknown kit {name!r}, only {KIT_NAME} is supported")

        # Locate PDK_ROOT
        if pdk_root is None:
            pdk_root = os.environ.get("PDK_ROOT", "")
            if not pdk_root:
                raise KitError("PDK_ROOT is not set and no PDK root was given")
        self.pdk_root = Path(pdk_root)
        self.name = name
        if not self.pdk_root.is_dir():
            raise KitError(f"PDK_ROOT {self.pdk_root} is not a folder")
        if not self.root.is_dir():
            raise KitError(f"kit folder {self.root} is missing")

        # Check files and read the corner sections
        self._check_files()
        self.sections = self._read_corner_libraries()

    def __repr__(self) -> str:
        return f"Kit({str(self.pdk_root)!r}, {self.name!r})"

    # Kit folders
    @property
    def root(self) -> Path:
        return self.pdk_root / self.name

    @property
    def model_dir(self) -> Path:
        return self.root / "libs.tech" / "ngspice" / "models"

    @property
    def osdi_dir(self) -> Path:
        return self.root / "libs.tech" / "ngspice" / "osdi"

    @property
    def spiceinit(self) -> Path:
        return self.root / "libs.tech" / "ngspice" / ".spiceinit"

    @property
    def klayout_path(self) -> Path:
        return self.root / "libs.tech" / "klayout"

    @property
    def klayout_tech_file(self) -> Path:
        return self.klayout_path / "tech" / f"{KLAYOUT_TECHNOLOGY}.lyt"

    @property
    def klayout_technology(self) -> str:
        return KLAYOUT_TECHNOLOGY

    @property
    def magic_tech_file(self) -> Path:
        return self.root / "libs.tech" / "magic" / f"{self.name}.tech"

    @property
    def netgen_setup(self) -> Path:
        return self.root / "libs.tech" / "netgen" / f"{self.name}_setup.tcl"

    def corner_library(self, group: str) -> Path:
        if group not in CORNER_LIBRARIES:
            raise KitError(f"unknown corner group {group!r}")
        return self.model_dir / CORNER_LIBRARIES[group]

    @property
    def osdi_files(self) -> tuple[Path, ...]:
        names = list(REQUIRED_OSDI)
        for name in self._spiceinit_osdi_names():
            if name not in names:
                names.append(name)
        return tuple(self.osdi_dir / name for name in names)

    def environment(self) -> dict[str, str]:
        return {"PDK_ROOT": str(self.pdk_root), "PDK": self.name}

    def lib_lines(
        self,
        hbt: str = "typ",
        res: str = "typ",
        cap: str = "typ",
        mos: str = "tt",
        mismatch: bool = False,
    ) -> list[str]:
        lines = []
        for group, corner in (("hbt", hbt), ("res", res), ("cap", cap), ("mos", mos)):
            section = section_name(group, corner, mismatch)
            library = self.corner_library(group)
            if section not in self.sections.get(group, {}):
                raise KitError(f"section {section} is missing from {library}")
            lines.append(f".lib {library} {section}")
        return lines

    # File checks
    def _check_files(self) -> None:
        for folder, label in (
            (self.model_dir, "ngspice model folder"),
            (self.osdi_dir, "OSDI folder"),
        ):
            if not folder.is_dir():
                raise KitError(f"{label} {folder} is missing")

        if not self.spiceinit.is_file():
            raise KitError(f"ngspice init file {self.spiceinit} is missing")
        for path in self.osdi_files:
            if not path.is_file():
                raise KitError(f"OSDI model {path} is missing")

        self._check_klayout_tech()

        if not self.magic_tech_file.is_file():
            raise KitError(f"Magic tech file {self.magic_tech_file} is missing. {MAGIC_FALLBACK}")
        if not self.netgen_setup.is_file():
            raise KitError(f"netgen setup {self.netgen_setup} is missing")

    def _check_klayout_tech(self) -> None:
        path = self.klayout_tech_file
        if not path.is_file():
            raise KitError(f"KLayout technology file {path} is missing")
        match = re.search(r"<name>\s*([^<]*?)\s*</name>", path.read_text(errors="replace"))
        if match is None or match.group(1) != KLAYOUT_TECHNOLOGY:
            found = match.group(1) if match else "no name"
            raise KitError(f"KLayout technology file {path} names {found!r}, not {KLAYOUT_TECHNOLOGY}")

    def _spiceinit_osdi_names(self) -> list[str]:
        names = []
        for line in self.spiceinit.read_text(errors="replace").splitlines():
            match = re.match(r"\s*osdi\s+['\"]?([^'\"\s]+)", line)
            if match:
                names.append(Path(match.group(1)).name)
        return names

    def _read_corner_libraries(self) -> dict[str, dict[str, tuple[str, ...]]]:
        sections: dict[str, dict[str, tuple[str, ...]]] = {}
        for group, corners in CORNERS.items():
            library = self.corner_library(group)
            if not library.is_file():
                raise KitError(f"corner library {library} is missing")
            found = _parse_sections(library)

            # Require every corner with and without mismatch
            for corner in corners:
                for mismatch in (False, True):
                    section = section_name(group, corner, mismatch)
                    if section not in found:
                        raise KitError(f"section {section} is missing from {library}")

                    # Require the model files each section includes
                    for include in found[section]:
                        model = library.parent / include
                        if not model.is_file():
                            raise KitError(
                                f"model file {model}, included by {section} in {library.name}, "
                                "is missing"
                            )
            sections[group] = found
        return sections


def _parse_sections(library: Path) -> dict[str, tuple[str, ...]]:
    sections: dict[str, tuple[str, ...]] = {}
    current: str | None = None
    includes: list[str] = []
    for line in library.read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            current, includes = words[1], []
        elif keyword == ".endl" and current is not None:
            sections[current] = tuple(includes)
            current = None
        elif keyword == ".include" and current is not None and len(words) >= 2:
            includes.append(words[1].strip("'\""))
    return sections

