# Post-script runner for tests

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_post(script, folder):
    """Run a bench post script as signoff would, with SIGNOFF_DIR set to folder (or unset)."""
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, script], cwd=ROOT, env=environment, capture_output=True, text=True)
