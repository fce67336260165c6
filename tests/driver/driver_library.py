"""Bring-up driver library for the host"""
import ctypes
import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "driver" / "ferry_driver.c", ROOT / "driver" / "ferry_access.c"]
HEADER = ROOT / "driver" / "ferry_driver.h"
CFLAGS = ["-O2", "-Wall", "-Wextra", "-Werror", "-std=c11", "-fPIC", "-shared"]
LIBRARY = "libferry_driver.so"

RESULTS = {
    "ok": 0,
    "reference_low": 1,
    "reference_high": 2,
    "gain_range": 3,
    "no_reference": 4,
    "lock_timeout": 5,
    "stop_timeout": 6,
    "no_device": 7,
    "bad_reference": 8,
    "unknown_error": 9,
    "relocked": 10,
    "bad_bus": 11,
}

READ_HOOK = ctypes.CFUNCTYPE(ctypes.c_uint8, ctypes.c_uint32)
WRITE_HOOK = ctypes.CFUNCTYPE(None, ctypes.c_uint32, ctypes.c_uint8)
TIME_HOOK = ctypes.CFUNCTYPE(ctypes.c_uint32)

SIGNATURES = {
    "ferry_set_access": ([READ_HOOK, WRITE_HOOK, TIME_HOOK], None),
    "ferry_time_us": ([], ctypes.c_uint32),
    "ferry_kcal": ([ctypes.c_uint32], ctypes.c_uint32),
    "ferry_reftimeout": ([ctypes.c_uint32, ctypes.c_uint32], ctypes.c_uint32),
    "ferry_reset": ([ctypes.c_uint32, ctypes.c_uint32], ctypes.c_int),
    "ferry_set_kcal": ([ctypes.c_uint32], ctypes.c_int),
    "ferry_start": ([], ctypes.c_int),
    "ferry_wait_lock": ([ctypes.c_uint32], ctypes.c_int),
    "ferry_bring_up": ([ctypes.c_uint32, ctypes.c_uint32, ctypes.c_uint32], ctypes.c_int),
    "ferry_relock": ([ctypes.c_uint32, ctypes.c_uint32, ctypes.c_uint32], ctypes.c_int),
    "ferry_service": ([ctypes.c_uint32], ctypes.c_int),
    "ferry_result_name": ([ctypes.c_int], ctypes.c_char_p),
}


def build_library(folder):
    """Compile the driver and its host access layer into a shared library in a folder."""
    compiler = shutil.which("gcc")
    if compiler is None:
        raise RuntimeError("gcc is not installed")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / LIBRARY
    if target.exists():
        target.unlink()
    command = [compiler, *CFLAGS, "-I", str(HEADER.parent), *map(str, SOURCES), "-o", str(target)]
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0 or not target.exists():
        raise RuntimeError(f"gcc failed with exit code {run.returncode}: {run.stderr.strip()}")
    return target


def load_library(path):
    """Open the shared library and declare every entry point."""
    library = ctypes.CDLL(str(path))
    for name, (arguments, result) in SIGNATURES.items():
        function = getattr(library, name)
        function.argtypes = arguments
        function.restype = result
    return library


def result_name(code):
    """Return the name of a driver result, failing on a code the driver does not define."""
    for name, value in RESULTS.items():
        if value == code:
            return name
    raise ValueError(f"driver result {code!r} is not defined")
