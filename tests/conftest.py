import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def itera(args, cwd, env=None, package=ROOT):
    """Run python -m itera in cwd with the package at package; returns the finished process."""
    environment = dict(os.environ if env is None else env)
    environment["PYTHONPATH"] = str(package)
    return subprocess.run([sys.executable, "-m", "itera", *args], cwd=cwd, env=environment,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


@pytest.fixture
def built(tmp_path):
    """A folder holding a finished build of it_inv_1, for cases that must leave it intact."""
    result = itera(["cells", "--only", "it_inv_1"], tmp_path)
    assert result.returncode == 0, result.stderr
    return tmp_path


def snapshot(folder):
    return {path.relative_to(folder): path.read_bytes() for path in sorted((folder / "build").rglob("*"))
            if path.is_file() and "magic" not in path.parts}


def copy_package(target):
    shutil.copytree(ROOT / "itera", target / "itera", ignore=shutil.ignore_patterns("__pycache__"))
    return target
