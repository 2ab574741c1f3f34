"""Shared test helpers: the repo root, the spec, and running the project's commands."""
import os
import subprocess
import sys

import pytest

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, REPO)


def run(cmd, env=None, cwd=REPO):
    e = dict(os.environ)
    e["TMPDIR"] = "/tmp"
    if env:
        for k, v in env.items():
            if v is None:
                e.pop(k, None)
            else:
                e[k] = v
    return subprocess.run(cmd, cwd=cwd, env=e, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, stdin=subprocess.DEVNULL)


@pytest.fixture
def repo():
    return REPO
