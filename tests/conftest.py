"""Shared test helpers: the repo root, the spec, and running the project's commands."""
import os
import subprocess
import sys

import pytest

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, REPO)
# The spec lives in ../shared/spec beside the clone (CI lays a copy of shared/ there); docs/
# holds byte-equal copies of its files.
SHARED_SPEC = os.path.join(os.path.dirname(REPO), "shared", "spec")


def in_ci(env=None):
    """CI is set to anything but empty, 0, false or no (CI=true under .ci/run)."""
    v = (os.environ if env is None else env).get("CI", "")
    return v.strip().lower() not in ("", "0", "false", "no")


def shared_spec(name, shared=SHARED_SPEC, env=None):
    """The path of <shared>/<name> where it exists, else None; under CI its absence is an
    error (AssertionError), never a silent fallback to the repository's copy."""
    path = os.path.join(shared, name)
    if os.path.isfile(path):
        return path
    if in_ci(env):
        raise AssertionError(f"CI runs with the spec beside the clone, but {path} is missing")
    return None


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
