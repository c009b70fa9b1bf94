import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session", autouse=True)
def kit_root():
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")


def run_wistick(*args):
    done = subprocess.run([sys.executable, "-m", "wistick.cli", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr
