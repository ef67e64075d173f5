"""Bench nodesets from the schematic"""
from __future__ import annotations

from pathlib import Path

from . import opstudy

# the temperature where KLU loses operating points on the extraction without them
TEMP_C = 125
CORNER = "typ"
DIGITS = 3


class NodesetError(RuntimeError):
    pass


def labelled_nodes(device_list: list[dict], ports: list[str]) -> list[str]:
    """Every net labelled in the top cell that no bench source drives, as a bench names it."""
    nets = {"nce", "ncc"}
    for device in device_list:
        if device["type"] == "npn13G2":
            nets.update(device["nets"][terminal] for terminal in ("c", "b", "e"))
    nets.update(port for port in ports if port not in opstudy.SOURCE_DRIVEN)
    nets -= set(opstudy.SOURCE_DRIVEN)
    return sorted(net if net in ports else f"xdut.{net}" for net in nets)


def schematic_nodesets(bench_texts: dict[str, str], cell_text: str, nodes: list[str], folder: Path,
                       progress=print) -> dict[str, list[tuple[str, str]]]:
    """Labelled nodes' voltages of the schematic at typ and 125 C, at each bench's own starting point."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell_path = folder / "cell.spice"
    cell_path.write_text(cell_text)
    models = opstudy.model_folder()
    spiceinit = models.parent / ".spiceinit"
    corner = opstudy.Corner(CORNER, "tt")

    found = {}
    for name, text in bench_texts.items():
        stem = Path(name).stem
        (folder / name).write_text(text)
        try:
            bench = opstudy.read_bench(folder / name)
            circuit, _ = opstudy.operating_circuit(bench, opstudy.BENCH_POINTS[stem])
            body, points = opstudy.deck(corner, models, cell_path.resolve(), circuit, opstudy.METHODS["baseline"],
                                        bench)
        except opstudy.OpStudyError as error:
            raise NodesetError(f"bench {stem}: {error}") from None
        body = body.replace(f".temp {opstudy.STUDY_TEMP_C}", f".temp {TEMP_C}")
        body = body.replace(f"echo {opstudy.END_MARK}",
                            "\n".join(opstudy.probe_lines(nodes)) + f"\necho {opstudy.END_MARK}")
        log, _ = opstudy.run_deck(f"* {stem} schematic operating point, {CORNER}, {TEMP_C} C\n" + body,
                                  folder / stem, spiceinit)
        try:
            outcome = opstudy.read_log(log, points)
        except opstudy.OpStudyError as error:
            raise NodesetError(f"bench {stem}: {error} (see {folder / stem / 'deck.log'})") from None
        if outcome.stage == "lost":
            raise NodesetError(f"bench {stem}: the schematic found no operating point at {CORNER}, {TEMP_C} C")
        values = []
        for index, node in enumerate(nodes):
            value = outcome.figures.get(f"opstudy_net{index}")
            if value is None:
                raise NodesetError(f"bench {stem}: v({node}) was not printed")
            values.append((node, f"{value:.{DIGITS}f}"))
        found[stem] = values
        progress(f"netlist: nodesets of the {stem} bench from the schematic at {CORNER}, {TEMP_C} C "
                 f"({outcome.stage.replace('_', ' ')})")
    return found
