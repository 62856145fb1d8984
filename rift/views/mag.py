from pathlib import Path

from ..tools import ToolError, pdk_root, run

SCRIPT = """\
drc off
gds readonly false
gds rescale false
gds read {gds}
load {cell}
select top cell
save {mag}
quit -noprompt
"""


def write(cell, gds_path, mag_path):
    gds_path = Path(gds_path).resolve()
    mag_path = Path(mag_path).resolve()
    if not gds_path.is_file():
        raise ToolError(f"{gds_path} not found; draw the cell first")
    mag_path.parent.mkdir(parents=True, exist_ok=True)
    rc = pdk_root() / "libs.tech" / "magic" / "sky130A.magicrc"
    script = mag_path.parent / f"{cell}.write.tcl"
    script.write_text(SCRIPT.format(gds=gds_path, cell=cell, mag=mag_path.with_suffix("")))
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], cwd=mag_path.parent, timeout=120)
    if not mag_path.is_file():
        raise ToolError(f"magic did not write {mag_path}")
    return mag_path
