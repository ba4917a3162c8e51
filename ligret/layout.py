import math
import os
import re
import shutil
import struct
import subprocess
from dataclasses import dataclass
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "blocks" / "cell6t" / "layout" / "cell6t.tcl"
NAMES = ("pd_w", "pd_l", "pg_w", "pg_l", "pu_w", "pu_l")
GRID_NM = 5
TIMEOUT_S = 120

# GDS records
STRUCTURE = 0x0502
LIBRARY_END = 0x0400
UNITS = 0x0305
XY = 0x1003
BOUNDARY, PATH, TEXT, BOX = 0x0800, 0x0900, 0x0C00, 0x2D00
SREF, AREF, NODE = 0x0A00, 0x0B00, 0x1500


class LayoutError(Exception):
    pass


@dataclass(frozen=True)
class Drawing:
    """A cell drawn by Magic. The area is the bounding box of the GDS, as signoff's CELL.area_um2."""
    area_um2: float
    box_um: tuple[float, float, float, float]
    pitch_um: tuple[float, float]
    drc_count: int
    drc_rules: tuple[str, ...]
    log: Path
    gds: Path


def params_text(sizes: dict) -> str:
    lines = ["# Device sizes in um, written by ligret.layout."]
    for name in NAMES:
        if name not in sizes:
            raise LayoutError(f"no {name} among the sizes {sorted(sizes)}")
        value = sizes[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise LayoutError(f"{name} = {value!r}: a size is a number of um above 0")
        nm = value * 1000
        if abs(nm - GRID_NM * round(nm / GRID_NM)) > 1e-6:
            raise LayoutError(f"{name} = {value:g} um is off the {GRID_NM} nm grid")
        lines.append(f"set {name} {round(nm) / 1000:.3f}")
    return "\n".join(lines) + "\n"


def magicrc() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set")
    kit = os.environ.get("PDK", "sky130A")
    path = Path(root) / kit / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not path.is_file():
        raise LayoutError(f"no Magic start-up file {path}")
    return path


def gds_box(path: Path) -> tuple[float, float, float, float]:
    """Bounding box in um of every shape of the only structure of PATH."""
    if not path.is_file():
        raise LayoutError(f"Magic wrote no {path}")
    data = path.read_bytes()
    xs, ys, scale, kind_of_element, structures, ended = [], [], None, None, 0, False
    offset = 0
    while offset + 4 <= len(data):
        length, kind = struct.unpack(">HH", data[offset:offset + 4])
        if length < 4 or offset + length > len(data):
            break
        body = data[offset + 4:offset + length]
        offset += length
        if kind == LIBRARY_END:
            ended = True
            break
        if kind == STRUCTURE:
            structures += 1
        elif kind == UNITS:
            scale = real8(body[8:16]) * 1e6
        elif kind in (BOUNDARY, BOX, TEXT):
            kind_of_element = kind
        elif kind in (PATH, SREF, AREF, NODE):
            raise LayoutError(f"{path} holds a path, node or cell reference, whose extent this reader does not follow")
        elif kind == XY:
            if kind_of_element is None:
                raise LayoutError(f"{path} holds points outside a shape")
            points = struct.unpack(f">{len(body) // 4}i", body)
            xs += points[0::2]
            ys += points[1::2]
            kind_of_element = None
    if not ended:
        raise LayoutError(f"{path} ends before its library does")
    if scale is None or not xs or structures != 1:
        raise LayoutError(f"{path} is no GDS of one cell with shapes ({structures} structures, {len(xs)} points)")
    return min(xs) * scale, min(ys) * scale, max(xs) * scale, max(ys) * scale


def real8(raw: bytes) -> float:
    """A GDS 8-byte real, excess-64 base 16."""
    sign = -1 if raw[0] & 0x80 else 1
    exponent = (raw[0] & 0x7F) - 64
    mantissa = int.from_bytes(raw[1:], "big") / 2 ** 56
    return sign * mantissa * 16 ** exponent


def draw(sizes: dict, folder: Path, script: Path = SCRIPT) -> Drawing:
    """Draw the cell of SIZES (um) with Magic in FOLDER and run Magic's full DRC on it."""
    folder = Path(folder).resolve()
    script = Path(script).resolve()
    if shutil.which("magic") is None:
        raise LayoutError("magic is not on PATH")
    if not script.is_file():
        raise LayoutError(f"no layout script {script}")
    rcfile = magicrc()
    text = params_text(sizes)
    folder.mkdir(parents=True, exist_ok=True)
    params = folder / "params.tcl"
    params.write_text(text)
    gds = folder / "cell6t.gds"
    log = folder / "magic.log"
    gds.unlink(missing_ok=True)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)]
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=TIMEOUT_S, env={**os.environ, "CELL6T_PARAMS": str(params)})
    except subprocess.TimeoutExpired:
        raise LayoutError(f"Magic did not finish within {TIMEOUT_S} s in {folder}") from None
    output = result.stdout + result.stderr
    log.write_text(f"$ CELL6T_PARAMS={params} {' '.join(command)}\n{output}")
    if result.returncode != 0:
        raise LayoutError(f"Magic exited {result.returncode}, log {log}")
    failed = re.search(r"^Error parsing .*$", output, re.MULTILINE)
    if failed:
        raise LayoutError(f"{failed.group(0).strip()}, log {log}")
    pitch = re.search(r"^cell6t: pitch (\S+) um x (\S+) um$", output, re.MULTILINE)
    count = re.search(r"^cell6t: (\d+) DRC errors$", output, re.MULTILINE)
    if pitch is None or count is None:
        missing = "pitch" if pitch is None else "DRC count"
        raise LayoutError(f"Magic printed no {missing} line, log {log}")
    rules = tuple(re.findall(r"^cell6t: DRC \d+ x (.*)$", output, re.MULTILINE))
    if int(count.group(1)) == 0 and rules:
        raise LayoutError(f"Magic listed DRC errors under a count of 0, log {log}")
    box = gds_box(gds)
    area = round((box[2] - box[0]) * (box[3] - box[1]), 6)
    return Drawing(area, box, (float(pitch.group(1)), float(pitch.group(2))), int(count.group(1)), rules, log, gds)
