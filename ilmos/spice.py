import hashlib
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import numpy as np
from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

KIT = "ihp-sg13g2"
SEED = 1
DEFINE_NAME = re.compile(r"[A-Za-z_]\w*")
TEMPLATES = Path(__file__).resolve().parent / "templates"

# ngspice batch mode exits 0 on many errors, so the log is read as well
LOG_FAILURES = (
    re.compile(r"^\s*error", re.IGNORECASE),
    re.compile(r"fatal", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"run simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"could not find", re.IGNORECASE),
    re.compile(r"unknown (subckt|model|device|parameter)", re.IGNORECASE),
    re.compile(r"gmin stepping failed", re.IGNORECASE),
    re.compile(r"source stepping failed", re.IGNORECASE),
    re.compile(r"dc sweep.*(failed|aborted)", re.IGNORECASE),
)


class SpiceError(RuntimeError):
    pass


def kit_folder(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    if kit != KIT:
        raise SpiceError(f"kit {kit!r} is not supported; ILMOS designs on {KIT}")
    folder = Path(root) / kit
    if not folder.is_dir():
        raise SpiceError(f"kit {kit!r} is not installed: {folder} is missing")
    return folder


def models_folder(kit=KIT):
    folder = kit_folder(kit) / "libs.tech" / "ngspice"
    if not (folder / ".spiceinit").is_file():
        raise SpiceError(f"kit {kit!r} has no ngspice set-up in {folder}")
    return folder


# KIT MODEL FILES
MOS_MODEL_FILES = (
    "models/cornerMOSlv.lib",
    "models/sg13g2_moslv_mod.lib",
    "models/sg13g2_moslv_parm.lib",
    "osdi/psp103.osdi",
)


def model_files(relatives=MOS_MODEL_FILES, kit=KIT):
    """Each model file under the kit's ngspice folder with its hash, for a record that must
    refuse another kit release."""
    folder = models_folder(kit)
    files = []
    for relative in relatives:
        path = folder / relative
        if not path.is_file():
            raise SpiceError(f"model file missing: {path}")
        files.append({"path": f"$PDK_ROOT/{kit}/libs.tech/ngspice/{relative}", "sha256": sha256(path)})
    return files


def sha256(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def write_text(path, text):
    """Write through a temporary file, so that the file is whole or absent."""
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)


def simulator_version():
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    except OSError as exc:
        raise SpiceError(f"ngspice is not runnable: {exc}") from exc
    match = re.search(r"ngspice-\S+", text)
    if not match:
        raise SpiceError("ngspice -v printed no version")
    return match.group(0)


def worker_count():
    return len(os.sched_getaffinity(0))


def render(template, folder=TEMPLATES, **values):
    env = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(folder)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    return env.get_template(template).render(**values)


def check_log(text, name):
    for line in text.splitlines():
        for pattern in LOG_FAILURES:
            if pattern.search(line):
                raise SpiceError(f"{name}: ngspice reported: {line.strip()}")


def switches(defines):
    result = []
    for name, value in (defines or {}).items():
        text = str(value)
        if not DEFINE_NAME.fullmatch(str(name)) or not text or any(char.isspace() for char in text):
            raise SpiceError(f"define {name}={text!r} is not a name and a value without spaces")
        # ngspice 45 takes -D rndseed=N as a string and seeds from the clock instead.
        if str(name).lower() == "rndseed":
            raise SpiceError("the seed is set by seed=, not by a define")
        switch = NGspiceSimulator.valid_switch("-D", f"{name}={text}")
        if not switch:
            raise SpiceError(f"spicelib drops the define {name}={text}")
        result += switch
    return result


def seeded(deck_text, seed):
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise SpiceError(f"seed must be a positive integer, got {seed!r}")
    title, _, body = deck_text.partition("\n")
    return f"{title}\n.option seed={seed}\n{body}"


def run(deck_text, folder, name, kit=KIT, defines=None, seed=SEED):
    """Run one deck in batch in its own folder, one thread, and return the log text.

    defines become -D name=value switches. The seed goes into the deck as
    .option seed, below the title line. spicelib's compatibility mode is
    switched off so that the kit's model files are read exactly as plain
    ngspice reads them.
    """
    if not NGspiceSimulator.is_available():
        raise SpiceError("ngspice not found")
    command_line = switches(defines)
    text = seeded(deck_text, seed)
    spiceinit = models_folder(kit) / ".spiceinit"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / ".spiceinit"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(spiceinit)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    for stale in (folder / f"{name}.raw", folder / f"{name}.log"):
        stale.unlink(missing_ok=True)

    NGspiceSimulator.set_compatibility_mode(None)
    # spicelib passes no environment of its own, so the process carries it
    os.environ["PDK"] = kit
    os.environ["OMP_NUM_THREADS"] = "1"
    console = folder / f"{name}.console.txt"
    with console.open("w") as handle:
        code = NGspiceSimulator.run(deck.name, command_line, cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT)
    log_path = folder / f"{name}.log"
    log = log_path.read_text(errors="replace") if log_path.is_file() else ""
    log += console.read_text(errors="replace")
    if code != 0:
        raise SpiceError(f"{name}: ngspice exit code {code}, see {folder}")
    check_log(log, name)
    return log


def run_all(work, items, describe, workers, errors):
    """work(item) for every item on a pool, in order, with the failures that raised errors."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(work, item) for item in items]
        results, failures = [], []
        for item, future in zip(items, futures):
            try:
                results.append(future.result())
            except errors as exc:
                failures.append(f"{describe(item)}: {exc}")
    return results, failures


def read_raw(path, expected_points, names):
    """Read the named vectors of a binary raw file; any missing, short or non-finite vector fails.

    Vectors of an .ac run come back complex.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"raw file missing: {path}")
    try:
        raw = RawRead(str(path), traces_to_read="*", dialect="ngspice", verbose=False)
    except Exception as exc:
        raise SpiceError(f"{path}: unreadable raw file ({exc})") from exc
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"{path}: not a binary raw file")
    width = 16 if "complex" in str(raw.get_raw_property("Flags")).lower() else 8
    body = len(data) - marker - len(b"Binary:\n")
    if body != raw.get_len() * len(raw.get_trace_names()) * width:
        raise SpiceError(f"{path}: {body} bytes of data do not fit the header")
    available = {}
    for trace in raw.get_trace_names():
        # spicelib wraps some operating-point vectors in v(...)
        bare = trace[2:-1] if trace.startswith("v(@") and trace.endswith(")") else trace
        available[bare.lower()] = trace
    points = raw.get_len()
    if points != expected_points:
        raise SpiceError(f"{path}: {points} points where {expected_points} were expected")
    vectors = {}
    for name in names:
        trace = available.get(name.lower())
        if trace is None:
            raise SpiceError(f"{path}: vector {name} is missing")
        values = np.asarray(raw.get_wave(trace))
        if width == 8:
            values = values.astype(float)
        if values.shape != (expected_points,):
            raise SpiceError(f"{path}: vector {name} has shape {values.shape}")
        if not np.all(np.isfinite(values)):
            raise SpiceError(f"{path}: vector {name} is not finite everywhere")
        vectors[name] = values
    return vectors
