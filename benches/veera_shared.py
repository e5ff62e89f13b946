"""Shared block fits and model builds"""

import fcntl
import hashlib
import inspect
import json
import os
import re
import shutil
import subprocess
import tempfile
from contextlib import contextmanager
from pathlib import Path

import veera_bench
from veera_bench import BenchError, log, run_spice, set_params

ROOT = Path(__file__).resolve().parents[1]
STORE = ROOT / "build" / "shared"
BRACED = re.compile(r"\{[^{}]*\}|'[^']*'")


class SharedError(BenchError):
    """A netlist or a stored result that can't be used"""


def logical_lines(text):
    """Deck lines without comments, with continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SharedError(f"continuation with no line before it: {raw.strip()}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_blocks(text):
    """Every .subckt of a netlist by lower-case name, and the lines outside them."""
    blocks, outside, current = {}, [], None
    for line in logical_lines(text):
        head = line.split()[0].lower()
        if head == ".subckt":
            if current is not None:
                raise SharedError(f"subckt {current[0]} has no .ends before {line}")
            if len(line.split()) < 2:
                raise SharedError(f"unnamed subckt: {line}")
            current = (line.split()[1].lower(), [line])
        elif head == ".ends":
            if current is None:
                raise SharedError(f".ends outside a subckt: {line}")
            current[1].append(line)
            blocks.setdefault(current[0], []).append("\n".join(current[1]))
            current = None
        elif current is not None:
            current[1].append(line)
        else:
            outside.append(line)
    if current is not None:
        raise SharedError(f"subckt {current[0]} has no .ends")
    return blocks, outside


def instantiated(lines):
    """Lower-case names of the subcircuits that the instance lines call."""
    names = set()
    for line in lines:
        if line[0] not in "xX":
            continue
        tokens = [token for token in BRACED.sub("{}", line).split()[1:] if "=" not in token]
        if tokens:
            names.add(tokens[-1].lower())
    return names


def used_blocks(netlist, body):
    """The lines of netlist that body can reach: every line outside a subckt, and each subckt it calls."""
    blocks, outside = subckt_blocks(netlist)
    queue = sorted(instantiated(logical_lines(body)) | instantiated(outside))
    seen = set()
    while queue:
        name = queue.pop()
        if name in seen or name not in blocks:
            continue
        seen.add(name)
        for block in blocks[name]:
            queue.extend(instantiated(block.splitlines()))
    return outside + [block for name in sorted(seen) for block in blocks[name]]


def file_marks(paths):
    """Path, size and change time of each file, so that a new kit or simulator gives a new key."""
    marks = []
    for path in paths:
        try:
            status = Path(path).resolve().stat()
        except OSError as error:
            raise SharedError(f"{path}: {error.strerror}") from None
        marks.append(f"{Path(path).resolve()} {status.st_size} {status.st_mtime_ns}")
    return marks


def tool_files(header):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SharedError("ngspice not found")
    spiceinit = kit / "libs.tech" / "ngspice" / ".spiceinit"
    osdi = re.findall(r"^\s*osdi\s+(\S+)", spiceinit.read_text() if spiceinit.is_file() else "", re.MULTILINE)
    included = re.findall(r"^\s*\.(?:lib|include)\s+(\S+)", header, re.MULTILINE | re.IGNORECASE)
    library = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    osdi = [path.strip("'\"").replace("$PDK_ROOT/$PDK", str(kit)).replace("$PDK_ROOT", str(kit.parent))
            for path in osdi]
    models = sorted((kit / "libs.tech" / "ngspice" / "models").glob("*"))
    return [ngspice, spiceinit, library, *osdi, *included, *models]


def digest(parts):
    hashed = hashlib.sha256()
    for part in parts:
        hashed.update(part.encode())
        hashed.update(b"\0")
    return hashed.hexdigest()[:32]


def fit_key(corner, body):
    """Key of one block fit: its deck, the corner's header, the cells it reaches, the wiring and the tools."""
    included = re.findall(r"^\s*\.(?:lib|include)\s+\S+", body, re.MULTILINE | re.IGNORECASE)
    if included:
        raise SharedError(f"a shared deck must hold all of its text, not {included[0].strip()}")
    header = corner.header.read_text()
    wiring = (ROOT / "circuits" / "veera.spice").read_text()
    deck_code = [inspect.getsource(function) for function in
                 (veera_bench.run_spice, veera_bench.kit_cells, veera_bench.wiring, veera_bench.write_spiceinit)]
    return digest([body, *logical_lines(header), *used_blocks(corner.netlist.read_text(), body), wiring,
                   *deck_code, *file_marks(tool_files(header))])


@contextmanager
def locked(path):
    """Hold an exclusive lock on path while the block runs, so that two benches never make one result twice."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def store(source, entry, write):
    """Fill a fresh folder beside entry and rename it into place, so that a reader never sees half of it."""
    scratch = Path(tempfile.mkdtemp(dir=entry.parent, prefix=f".{entry.name}."))
    try:
        write(source, scratch)
        scratch.rename(entry)
    except BaseException:
        shutil.rmtree(scratch, ignore_errors=True)
        raise


def run_key(corner, body, libraries=()):
    """Key of one stored run: its fit key, and the libraries that the deck loads (the logic's d_cosim model)."""
    if not libraries:
        return fit_key(corner, body)
    return digest([fit_key(corner, body), *file_marks(libraries)])


def shared_spice(corner, body_file, params, label, minutes, libraries=()):
    """run_spice, or the same run's results where an earlier run had exactly this deck at this corner."""
    body = set_params(Path(body_file).read_text(), params)
    entry = STORE / "fits" / run_key(corner, body, libraries)
    with locked(entry.with_name(entry.name + ".lock")):
        if entry.is_dir():
            folder = corner.next_folder(label)
            if folder.exists():
                shutil.rmtree(folder)
            shutil.copytree(entry, folder, symlinks=True)
            try:
                figures = json.loads((folder / "figures.json").read_text())
            except (OSError, ValueError):
                raise SharedError(f"{entry}: stored run without readable figures") from None
            log(f"run {folder.name} taken from {entry.name}, an earlier run of the same deck and cells")
            return folder, figures
        folder, figures = run_spice(corner, body_file, params, label, minutes, libraries=libraries)

        def write(source, scratch):
            shutil.copytree(source, scratch, symlinks=True, dirs_exist_ok=True)
            (scratch / "figures.json").write_text(json.dumps(figures))

        store(folder, entry, write)
        return folder, figures


def build_key(top, sources, code):
    if shutil.which("verilator") is None:
        raise SharedError("verilator not found")
    version = subprocess.run(["verilator", "--version"], capture_output=True, text=True).stdout.strip()
    compiler = shutil.which(os.environ.get("CXX", "g++")) or "no compiler"
    return digest([top, version, code, *file_marks([compiler]), *[Path(source).read_text() for source in sources]])


def shared_builds(folder, tops, verilate, sources):
    """Binaries of tops, built by verilate(folder, missing) once for every bench that asks for the same sources."""
    code = inspect.getsource(verilate)
    entries = {top[0]: STORE / "models" / build_key(top[0], sources(top), code) for top in tops}
    with locked(STORE / "models" / "build.lock"):
        missing = [top for top in tops if not (entries[top[0]] / top[0]).is_file()]
        if missing:
            for top, binary in zip(missing, verilate(folder, missing)):
                store(binary, entries[top[0]],
                      lambda source, scratch: shutil.copy2(source, scratch / source.name))
        for top in tops:
            if top not in missing:
                log(f"{top[0]} taken from {entries[top[0]].name}, built earlier from the same sources")
    return [entries[top[0]] / top[0] for top in tops]
