"""Render the routed control register from a flow bench run to doc/flow_routed.png.

    python3 flow/plot.py RUN_FOLDER    the SIGNOFF_DIR of a run of ganmatch.flow
"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ODB = "orfs/results/ihp-sg13g2/ganmatch_ctrl/base/6_final.odb"
SCRATCH = ROOT / "build" / "flow" / "plot"
IMAGE = ROOT / "doc" / "flow_routed.png"
WIDTH = 600  # pixels

VIEW = """gui::clear_highlights -1
gui::clear_selections
gui::fit
gui::set_display_controls "*" visible false
gui::set_display_controls "Layers/*" visible true
gui::set_display_controls "Nets/*" visible true
gui::set_display_controls "Instances/*" visible true
gui::set_display_controls "Shape Types/*" visible true
gui::set_display_controls "Misc/Instances/*" visible false
gui::set_display_controls "Misc/Instances/Pins" visible true
gui::set_display_controls "Misc/Scale bar" visible true
gui::set_display_controls "Nets/Power" visible false
gui::set_display_controls "Nets/Ground" visible false
gui::set_display_controls "Instances/Physical/Fill cell" visible false
save_image -width {width} {image}
"""


def main(arguments):
    if len(arguments) != 1:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    odb = Path(arguments[0]).resolve() / ODB
    if not odb.is_file():
        print(f"plot: {odb} is missing", file=sys.stderr)
        return 1
    SCRATCH.mkdir(parents=True, exist_ok=True)
    view = SCRATCH / "view.tcl"
    view.write_text(VIEW.format(width=WIDTH, image=IMAGE))
    script = SCRATCH / "plot.tcl"

    # The view runs under gui::show, drawn off screen since there is no display.
    script.write_text(f'read_db {odb}\ngui::show "source {view}" false\n')
    environment = dict(os.environ, QT_QPA_PLATFORM="offscreen")
    IMAGE.unlink(missing_ok=True)
    with open(SCRATCH / "plot.log", "w") as log:
        code = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                              stdout=log, stderr=subprocess.STDOUT, cwd=SCRATCH, env=environment,
                              timeout=300).returncode
    if code != 0 or not IMAGE.is_file():
        print(f"plot: openroad failed, see {SCRATCH / 'plot.log'}", file=sys.stderr)
        return 1
    print(IMAGE)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
