"""Where the routed test blocks find their inputs and keep their runs: one place for the
block_* modules.

Blocks: `spine` (flow/spine.yaml: our cells only, signed off at every corner-RC pair) and
`mixed` (flow/mixed.yaml: our cells and sky130_fd_sc_hs cells, signed off at the corners
for which both libraries have Liberty).  Each function takes the block's name; `spine`
is the default.
Views: each committed lib/ondivra.* file where it exists, else the regenerated
build/lib/ondivra.* file (the summary says which).  Run folder: build/block/ (spine),
build/block_<name>/ (others).  The run-time platform lives outside the repository (see
platform_dir()).
"""
import hashlib
import os
import tempfile

import yaml

from ondivra import common

FLOW_DIR = os.path.join(common.REPO, "flow")
BLOCKS = ("spine", "mixed")
SDC = os.path.join(FLOW_DIR, "spine.sdc")
CONFIG_TEMPLATE = os.path.join(FLOW_DIR, "config.mk.in")
VIEW_NAMES = ["ondivra.tlef", "ondivra.lef"]


def num_cores():
    """Cores this process may use (what `nproc` says: honours taskset and CI limits)."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def _known(name):
    if name not in BLOCKS:
        common.fail(f"unknown block {name!r} (blocks: {', '.join(BLOCKS)})")
    return name


def block_yaml(name="spine"):
    return os.path.join(FLOW_DIR, f"{_known(name)}.yaml")


def block_dir(name="spine"):
    d = os.path.join(common.BUILD, "block" if _known(name) == "spine" else f"block_{name}")
    os.makedirs(d, exist_ok=True)
    return d


def facts(name="spine"):
    path = common.need_file(block_yaml(name), "block description")
    with open(path) as f:
        return yaml.safe_load(f)


def sdc(name="spine"):
    """The block's SDC: flow/<sdc of its yaml> (default flow/<name>.sdc)."""
    return common.need_file(os.path.join(FLOW_DIR, facts(name).get("sdc", f"{name}.sdc")),
                            f"SDC of block {name}")


def corners(name="spine"):
    """The spec's corners the block is signed off at: all, or those its yaml names."""
    want = facts(name).get("corners")
    every = common.corners()
    if want is None:
        return every
    unknown = sorted(set(want) - {c["name"] for c in every})
    if unknown:
        common.fail(f"{block_yaml(name)}: corners {unknown} are not in {common.SPEC_FILE}")
    return [c for c in every if c["name"] in want]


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


def platform_dir(name="spine"):
    """The run-time platform: outside the repository, one fixed folder per checkout and
    block (so two clones never share one), under the system's temporary folder."""
    key = hashlib.sha1(os.path.abspath(common.BUILD).encode()).hexdigest()[:10]
    tag = "" if _known(name) == "spine" else f"_{name}"
    return os.path.join(tempfile.gettempdir(), f"ondivra_platform_{key}{tag}", "ondivra")


def orfs_dir(name="spine"):
    return os.path.join(block_dir(name), "orfs")


def results_dir(design, name="spine"):
    return os.path.join(orfs_dir(name), "results", "ondivra", design, "base")


def logs_dir(design, name="spine"):
    return os.path.join(orfs_dir(name), "logs", "ondivra", design, "base")

