import shutil
import subprocess

from . import IteraError, kit

GENERATORS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# Bare devices: no Via1, Metal2, gate contacts or port text, which the generator draws by default
BARE = {"viasrc": 0, "viadrn": 0, "viagate": 0, "doports": 0, "topc": 0, "botc": 0, "full_metal": 0, "guard": 0}

DONE = "ITERA MAGIC DONE"


def number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def variant(device):
    """Name of the generated cell that a device uses; equal devices share one."""
    return f"{device.kind}_w{number(device.w)}_l{number(device.l)}_nf{device.nf}".replace(".", "p")


def tcl(devices):
    """Tcl that writes one GDS for each distinct device, and a manifest of file to Magic cell."""
    lines = ["expr {srand(1)}", "set manifest [open devices.txt w]"]
    for device in sorted({variant(device): device for device in devices}.items()):
        tag, device = device
        params = {"w": device.w, "l": device.l, "nf": device.nf} | BARE
        words = " ".join(f"{key} {number(value)}" for key, value in params.items())
        lines += [
            "",
            f"set cell [magic::gencell_makecell sg13g2::{GENERATORS[device.kind]} {words}]",
            "load $cell",
            f"gds write {tag}.gds",
            f'puts $manifest "{tag} $cell"',
        ]
    lines += ["", "close $manifest", f'puts "{DONE}"', "quit -noprompt", ""]
    return "\n".join(lines)


def run(devices, folder, magic="magic"):
    """Run the generators in folder; returns {variant: (GDS path, Magic cell name)}."""
    binary = shutil.which(magic)
    if not binary:
        raise IteraError(f"'{magic}' is not on PATH; Magic 8.3 draws the devices")
    rcfile = kit.magicrc()
    folder.mkdir(parents=True, exist_ok=True)
    for old in [*folder.glob("*.gds"), folder / "devices.txt"]:
        old.unlink(missing_ok=True)
    script = folder / "devices.tcl"
    script.write_text(tcl(devices))
    log = folder / "magic.log"
    with log.open("w") as out:
        result = subprocess.run([binary, "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                                cwd=folder, stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or DONE not in text:
        raise IteraError(f"magic stopped before the end of {script}; see {log}")
    made = {}
    for line in (folder / "devices.txt").read_text().splitlines():
        tag, cell = line.split()
        made[tag] = (folder / f"{tag}.gds", cell)
    missing = sorted({variant(device) for device in devices} - {tag for tag, (path, _) in made.items() if path.is_file()})
    if missing:
        raise IteraError(f"magic wrote no GDS for {', '.join(missing)}; see {log}")
    return made
