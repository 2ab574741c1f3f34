"""Where the routed test block finds its inputs and keeps its run: one place for the
block_* modules.

Views: each committed lib/ondivra.* file where it exists, else the regenerated
build/lib/ondivra.* file (the summary says which).  Run folder: build/block/.  The
run-time platform lives outside the repository (see platform_dir()).
"""
import hashlib
import os
import tempfile

import yaml

from ondivra import common

FLOW_DIR = os.path.join(common.REPO, "flow")
BLOCK_YAML = os.path.join(FLOW_DIR, "spine.yaml")
SDC = os.path.join(FLOW_DIR, "spine.sdc")
CONFIG_TEMPLATE = os.path.join(FLOW_DIR, "config.mk.in")
VIEW_NAMES = ["ondivra.tlef", "ondivra.lef"]


def num_cores():
    """Cores this process may use (what `nproc` says: honours taskset and CI limits)."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def block_dir():
    d = os.path.join(common.BUILD, "block")
    os.makedirs(d, exist_ok=True)
    return d


def facts():
    common.need_file(BLOCK_YAML, "block description")
    with open(BLOCK_YAML) as f:
        return yaml.safe_load(f)


def view_files(folder):
    names = VIEW_NAMES + [f"ondivra__{c['name']}.lib" for c in common.corners()]
    return {n: os.path.join(folder, n) for n in names}


def views(folder=None):
    """Return {file name: path} of the library views the block uses.

    folder given: that folder (all files must be there).  Else, view by view, the
    committed lib/<name> when it exists, else the regenerated build/lib/<name>.
    """
    if folder is not None:
        files = view_files(folder)
    else:
        committed = view_files(common.LIB_DIR)
        built = view_files(os.path.join(common.BUILD, "lib"))
        files = {n: (committed[n] if os.path.exists(committed[n]) else built[n])
                 for n in committed}
    for n, p in files.items():
        common.need_file(p, f"library view {n}")
    return files


def platform_dir():
    """The run-time platform: outside the repository, one fixed folder per checkout
    (so two clones never share one), under the system's temporary folder."""
    key = hashlib.sha1(os.path.abspath(common.BUILD).encode()).hexdigest()[:10]
    return os.path.join(tempfile.gettempdir(), f"ondivra_platform_{key}", "ondivra")


def orfs_dir():
    return os.path.join(block_dir(), "orfs")


def results_dir(design):
    return os.path.join(orfs_dir(), "results", "ondivra", design, "base")


def logs_dir(design):
    return os.path.join(orfs_dir(), "logs", "ondivra", design, "base")


def reports_dir(design):
    return os.path.join(orfs_dir(), "reports", "ondivra", design, "base")
