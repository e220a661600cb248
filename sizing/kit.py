"""SKY130 corner headers and a batch ngspice runner for the sizing scripts."""

import os
import subprocess
import tempfile
from pathlib import Path


def combined():
    """The kit's combined model folder, from PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set; point it at the folder that holds sky130A")
    return Path(root) / "sky130A" / "libs.tech" / "combined"


# same corners as signoff/trellisclock.limits.toml
CORNERS = {
    "tt": dict(process="tt", vdd=1.8, temp=27, rescap="typical"),
    "ss_hot": dict(process="ss", vdd=1.71, temp=125, rescap="high"),
    "ff_cold": dict(process="ff", vdd=1.89, temp=-40, rescap="low"),
}


def header(corner):
    """Model includes for one corner, in the order of the kit's combined library."""
    c = CORNERS[corner]
    process = c["process"]
    rescap = c["rescap"]
    res = {"typical": "nom", "high": "high", "low": "low"}[rescap]
    cap = res
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    kit_models = combined()
    cont = kit_models / "continuous"
    for name in (f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}",
                 "models_global", "models_fet", "models_bjt", "models_diodes",
                 "models_resistors", "models_capacitors"):
        lines.append(f".include {cont / name}.spice")
    lines.append(f".include {kit_models / 'corners' / process}.spice")
    lines.append(f".include {kit_models / 'corners' / process / 'specialized_cells.spice'}")
    if rescap == "typical":
        pair = "res_typical__cap_typical"
    else:
        pair = f"res_{rescap}__cap_{rescap}"
    lines.append(f".include {kit_models / 'rescap' / pair}.spice")
    lines.append(f".include {kit_models / 'rescap' / pair}__lin.spice")
    lines.append(f".temp {c['temp']}")
    lines.append(f".param vdd={c['vdd']}")
    return "\n".join(lines) + "\n"


def run(deck, workdir=None):
    """Run one deck in batch mode; return (stdout, workdir). Raises on any ngspice error."""
    workdir = Path(workdir or tempfile.mkdtemp(prefix="sizing_"))
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (workdir / "deck.sp").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=workdir, capture_output=True,
                          text=True)
    out = proc.stdout + proc.stderr
    (workdir / "deck.log").write_text(out)
    if proc.returncode != 0 or "Error" in out and "error(s)" not in out.lower():
        raise RuntimeError(f"ngspice failed in {workdir}:\n{out[-2000:]}")
    return out, workdir


def result(out, what):
    """Numbers of the last line that a deck echoed as 'result ...'."""
    lines = [line for line in out.splitlines() if line.startswith("result")]
    if not lines:
        raise RuntimeError(f"no result line for {what}")
    try:
        return [float(token) for token in lines[-1].split()[1:]]
    except ValueError:
        raise RuntimeError(f"unreadable result line for {what}: {lines[-1]!r}") from None
