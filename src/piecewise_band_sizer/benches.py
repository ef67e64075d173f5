"""Sign-off testbenches"""

import re
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"
BENCHES = ("ac", "step", "tail", "op", "trim")
DRIVEN_NETS = ("in", "out", "vref_in", "vcc", "vss", "t0", "t1", "t2")
DEVICE_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
NODE_NAME = re.compile(r"^[A-Za-z0-9_.#]+$")


def _check_context(context: dict) -> None:
    trim_code = context.get("trim_code")
    if trim_code is not None:
        if isinstance(trim_code, bool) or not isinstance(trim_code, int) or not 0 <= trim_code <= 7:
            raise ValueError(f"trim_code must be an integer from 0 to 7, got {trim_code!r}")

    ports = context.get("ports")
    if ports is not None:
        missing = [net for net in DRIVEN_NETS if net not in ports]
        if missing:
            raise ValueError(f"ports lack the nets the benches drive: {' '.join(missing)}")

    for device in context.get("npn") or []:
        for key in ("name", "c", "b", "e"):
            if key not in device:
                raise ValueError(f"npn entry {device!r} has no {key!r}")
        if not DEVICE_NAME.match(str(device["name"])):
            raise ValueError(f"npn name {device['name']!r} is not a plain identifier")
        for key in ("c", "b", "e"):
            if not NODE_NAME.match(str(device[key])):
                raise ValueError(f"npn {device['name']} node {key}={device[key]!r} is not a node name")

    if "npn" in context and not context["npn"]:
        raise ValueError("npn lists no device, so the step bench would measure no VCE")


def render_texts(context: dict) -> dict[str, str]:
    """Every bench's deck, by file name, rendered without writing any."""
    _check_context(context)

    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )
    return {f"{name}.sp": environment.get_template(f"{name}.sp.j2").render(context) for name in BENCHES}


def render_benches(context: dict, out_dir: Path) -> list[Path]:
    # Render everything first so that a bad context writes no file
    texts = render_texts(context)

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in texts.items():
        path = out_dir / name
        path.write_text(text)
        written.append(path)
    return written
