import re
import subprocess
import sys
import tempfile
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sizing import spice

REPO = Path(__file__).resolve().parent.parent
TIMEOUT = 300

# Draws each variant in a scratch Magic, so nothing under build/ changes.
SCRIPT = """
lappend auto_path {magic}
package require birlk
foreach {{name sizes}} {{{variants}}} {{
    if {{[catch {{
        set drawn [birlk::cell bit10t -sizes $sizes]
        load bit10t
        property FIXED_BBOX {{}}
        select top cell
        lassign [box values] left bottom right top
        set unit [expr {{double($birlk::scale)}}]
        puts [format "CELL %s %.3f %.3f %.3f %.3f" $name [dict get $drawn width] [dict get $drawn height] \\
            [expr {{($right - $left) / $unit}}] [expr {{($top - $bottom) / $unit}}]]
    }} problem]}} {{
        puts "REFUSED $name $problem"
    }}
}}
quit -noprompt
"""
LINE = re.compile(r"^CELL (\S+) ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)$")


class LayoutError(RuntimeError):
    pass


def tcl_sizes(sizes):
    """{"PD": {"l": 4.0}} as the Tcl dict of birlk::cell -sizes."""
    return " ".join(f"{name} {{{' '.join(f'{field} {value:g}' for field, value in fields.items())}}}"
                    for name, fields in sizes.items())


def parse(output, names):
    cells = {}
    for line in output.splitlines():
        if line.startswith("REFUSED "):
            raise LayoutError(f"birlk::cell bit10t refused {line[8:]}")
        match = LINE.match(line.strip())
        if match:
            width, height, box_width, box_height = map(float, match.groups()[1:])
            cells[match.group(1)] = {"pitch": (width, height), "box": (box_width, box_height)}
    missing = [name for name in names if name not in cells]
    if missing:
        raise LayoutError(f"Magic printed no size for {', '.join(missing)}")
    return cells


def drawn_cells(variants):
    """Pitch and bounding box in um of bit10t drawn with each {name: sizes} variant."""
    body = " ".join(f"{name} {{{tcl_sizes(sizes)}}}" for name, sizes in variants.items())
    script = SCRIPT.format(magic=REPO / "magic", variants=body)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "pitch.tcl"
        path.write_text(script)
        try:
            rcfile = spice.kit_file("libs.tech", "magic", "sky130A.magicrc")
            result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(path)],
                                    cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                    timeout=TIMEOUT)
        except FileNotFoundError:
            raise LayoutError("magic is not installed") from None
        except subprocess.TimeoutExpired:
            raise LayoutError(f"Magic ran past {TIMEOUT} s") from None
    return parse(result.stdout, list(variants))
