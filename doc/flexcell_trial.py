import os
import subprocess
import sys
import time
from importlib import metadata
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb
from c4m.flexcell import StdCellCanvas, StdCellFactory
from c4m.pdk import ihpsg13g2 as pdk
from c4m.pdk.ihpsg13g2 import stdcell as stock
from pdkmaster.design.library import RoutingGaugeLibrary
from pdkmaster.io.klayout import export2db, merge

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
RUN_DRC = KIT / "libs.tech/klayout/tech/drc/run_drc.py"
KIT_GDS = KIT / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
PACKAGES = ("c4m-flexcell", "c4m-pdk-ihpsg13g2", "PDKMaster", "pdkmaster-io-klayout", "klayout")

# The minimum widths are those of the kit's inv_1. They size drive-0 cells only, inv_x1 fills the row.
CANVAS = dict(
    nmos_min_w=0.74,
    pmos_min_w=1.12,
    cell_height=3.78,
    cell_horplacement_grid=0.48,
    well_edge_height=1.75,
)

# The canvas draws each rail inside the cell. The kit's 0.44 um rail straddles the cell edge,
# so 0.22 um matches its extent in the cell and 0.44 um its width.
RAILS = {"half_rail": 0.22, "full_rail": 0.44}


def generators():
    return sorted(
        name for name, value in vars(StdCellFactory).items()
        if callable(value) and not name.startswith(("_", "add_"))
    )


def new_factory(rail_width):
    tech = pdk.tech
    canvas = StdCellCanvas(
        tech=tech,
        nmos=tech.primitives["sg13g2_lv_nmos"],
        pmos=tech.primitives["sg13g2_lv_pmos"],
        m1_vssrail_width=rail_width,
        m1_vddrail_width=rail_width,
        **CANVAS,
    )
    library = RoutingGaugeLibrary(name="flexcell_trial", tech=tech, routinggauge=canvas.routinggauge)
    return StdCellFactory(lib=library, cktfab=pdk.cktfab, layoutfab=pdk.layoutfab, canvas=canvas)


def probe_generators():
    factory = new_factory(RAILS["half_rail"])
    requests = {
        "nor5 drive 1": lambda: factory.nor(drive=1, inputs=5),
        "nand2 drive 2": lambda: factory.nand(drive=2, inputs=2),
        "and21nor drive 2": lambda: factory.and21nor(drive=2),
    }
    for request, make in requests.items():
        try:
            cell = make()
            print(f"  {request}: {cell.name}, {cell.layout.boundary.right:.2f} um wide")
        except Exception as error:
            print(f"  {request}: {type(error).__name__} {error}")


def draw_inverter(outdir, rail_width):
    factory = new_factory(rail_width)
    library = factory.lib
    inverter = factory.inv(drive=1)
    print(f"  boundary {inverter.layout.boundary}")
    for device in inverter.circuit.instances:
        print(f"  {device.name} {device.prim.name} w={device.params['w']:.2f} l={device.params['l']:.2f}")

    # same steps as the PDKMaster GDS task
    merge(library)
    layout = export2db(library, gds_layers=pdk.gds_layers, textgds_layers=pdk.textgds_layers, add_pin_label=True)
    outdir.mkdir(parents=True, exist_ok=True)
    gds = outdir / f"{inverter.name}.gds"
    layout.write(str(gds))
    return gds, inverter.name


def kit_inverter(outdir):
    layout = kdb.Layout()
    layout.read(str(KIT_GDS))
    keep = layout.cell("sg13g2_inv_1").cell_index()
    for cell in list(layout.top_cells()):
        if cell.cell_index() != keep:
            cell.prune_cell()
    outdir.mkdir(parents=True, exist_ok=True)
    gds = outdir / "sg13g2_inv_1.gds"
    layout.write(str(gds))
    return gds, "sg13g2_inv_1"


def run_drc(gds, topcell, run_dir, *options):
    report = run_dir / f"{gds.stem}_{topcell}_full.lyrdb"
    report.unlink(missing_ok=True)
    run_dir.mkdir(parents=True, exist_ok=True)
    command = [
        sys.executable, str(RUN_DRC), f"--path={gds}", f"--topcell={topcell}",
        f"--run_dir={run_dir}", f"--mp={min(8, os.cpu_count() or 2)}", *options,
    ]
    print("  " + " ".join(command))

    start = time.monotonic()
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (run_dir / "run_drc.out").write_text(result.stdout)
    print(f"  exit {result.returncode} after {time.monotonic() - start:.0f} s")

    # run_drc.py exits 1 for violations and for failures alike, so only a fresh report counts.
    # A table that crashes is only logged and left out of the merged report.
    if result.returncode not in (0, 1) or not report.is_file():
        sys.exit(f"DRC gave no report {report}")
    if "generated an exception" in result.stdout:
        sys.exit(f"DRC table failed, see {run_dir / 'run_drc.out'}")
    database = rdb.ReportDatabase("")
    database.load(str(report))
    counts = {
        category.name(): category.num_items()
        for category in database.each_category() if category.num_items() > 0
    }
    if result.returncode == 1 and not counts:
        sys.exit(f"DRC failed but {report} holds no violation")
    return counts


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: flexcell_trial.py OUTDIR")
    outdir = Path(sys.argv[1]).resolve()
    start = time.monotonic()

    for package in PACKAGES:
        print(f"{package} {metadata.version(package)}")
    print(f"stock canvas height {stock.stdcellcanvas._cell_height} um, grid {stock.stdcellcanvas._cell_horplacement_grid} um")
    print("generators " + " ".join(generators()))
    probe_generators()
    print("canvas " + " ".join(f"{key}={value}" for key, value in CANVAS.items()))

    runs = {}
    for name, rail_width in RAILS.items():
        print(f"{name}, m1_vssrail_width=m1_vddrail_width={rail_width}")
        gds, topcell = draw_inverter(outdir / name, rail_width)
        runs[f"{name} default"] = run_drc(gds, topcell, outdir / name / "drc_default")
        runs[f"{name} main only"] = run_drc(gds, topcell, outdir / name / "drc_main", "--disable_extra_rules")

    print("sg13g2_inv_1 from the kit")
    gds, topcell = kit_inverter(outdir / "kit")
    runs["sg13g2_inv_1 default"] = run_drc(gds, topcell, outdir / "kit" / "drc_default")

    rules = sorted(set().union(*runs.values()), key=str.lower)
    print("| Rule | " + " | ".join(runs) + " |")
    print("|---" * (len(runs) + 1) + "|")
    for rule in rules:
        print(f"| `{rule}` | " + " | ".join(str(counts.get(rule, 0)) for counts in runs.values()) + " |")
    print(f"total {time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    main()
