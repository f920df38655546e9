"""Layout of the stage: Magic draws the devices, klayout.db places and wires them."""

import json
from pathlib import Path

import klayout.db as db

from . import magic
from .assemble import assemble
from .floorplan import Library, Plan, specs
from .geometry import LayoutError
from .tiles import Canvas

__all__ = ["LayoutError", "build"]


def build(cells_json, work_dir, gds_dir):
    """Write gds_dir/CELL.gds for every cell of cells_json; returns {cell: GDS path}."""
    cells = json.loads(Path(cells_json).read_text())
    work_dir, gds_dir = Path(work_dir), Path(gds_dir)
    targets = {cell["name"]: gds_dir / f"{cell['name']}.gds" for cell in cells}
    for path in targets.values():
        path.unlink(missing_ok=True)

    paths = magic.generate(specs(cells), work_dir / "devices")

    layout = db.Layout()
    layout.dbu = 0.001
    canvas = Canvas(layout)
    library = Library(canvas, paths)
    used = {instance["cell"] for cell in cells for instance in cell["instances"]}
    done, summary = {}, {}
    for cell in sorted(cells, key=lambda cell: bool(cell["instances"])):
        unknown = [instance["cell"] for instance in cell["instances"] if instance["cell"] not in done]
        if unknown:
            raise LayoutError(f"{cell['name']} places cells that are not laid out: {', '.join(unknown)}")
        plan = Plan(library, cell, {name: result.tile for name, result in done.items()})
        bands = plan.build()
        ports = [name for name, _ in cell["ports"]]
        result = assemble(canvas, cell["name"], bands, ports, plan.nets_sides, plan.net_partners,
                          export=cell["name"] in used, quiet=plan.quiet_nets())
        done[cell["name"]] = result
        box = result.tile.cell.dbbox()
        summary[cell["name"]] = {
            "width_um": round(box.width(), 3), "height_um": round(box.height(), 3),
            "area_um2": round(box.width() * box.height(), 1),
            "placements": {name: list(value) for name, value in result.placements.items()},
            "partners": result.partners,
            "arrays": plan.grids,
        }

    gds_dir.mkdir(parents=True, exist_ok=True)
    for name, path in targets.items():
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.select_cell(done[name].tile.cell.cell_index())
        layout.write(str(path), options)
    (work_dir / "layout.json").write_text(json.dumps(summary, indent=1) + "\n")
    for name, item in summary.items():
        print(f"{name}: {item['width_um']:.1f} x {item['height_um']:.1f} um, {item['area_um2']:.0f} um2 -> {targets[name]}")
    return targets
