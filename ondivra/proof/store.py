"""Where a proof's results go, and writing them: <out_dir>/<proof>.json always (a failed proof
too, with its reasons), <out_dir>/<proof>.ok only when the proof holds (removed first, so a
stale .ok never outlives a failed run).  out_dir is build/<cell>/proof unless given."""
import hashlib
import json
import os

from ondivra import common


def out_dir(cell, given=None):
    d = given or os.path.join(common.BUILD, cell, "proof")
    os.makedirs(d, exist_ok=True)
    return d


def run_dir(out, proof, name):
    """One folder per ngspice run: <out_dir>/<proof>/<name>/."""
    d = os.path.join(out, proof, name)
    os.makedirs(d, exist_ok=True)
    return d


def sha256(path):
    with open(path, "rb") as f:
        return hashlib.sha256(f.read()).hexdigest()


def begin(out, proof):
    ok = os.path.join(out, f"{proof}.ok")
    if os.path.exists(ok):
        os.remove(ok)


def finish(out, cell, proof, result, command, summary):
    """Write the json (and the .ok when result['ok']); return the json path."""
    result = dict(result, cell=cell, proof=proof, generated_by=command)
    path = os.path.join(out, f"{proof}.json")
    tmp = path + ".tmp"
    with open(tmp, "w") as f:
        json.dump(result, f, indent=1)
        f.write("\n")
    os.replace(tmp, path)
    if result["ok"]:
        with open(os.path.join(out, f"{proof}.ok"), "w") as f:
            f.write(common.header(command))
            f.write("\n".join(summary) + "\n")
    return path


def load(cell, proof, given=None):
    path = os.path.join(given or os.path.join(common.BUILD, cell, "proof"), f"{proof}.json")
    common.need_file(path, f"{proof} proof of {cell} (python3 -m ondivra.proof {cell} {proof})")
    with open(path) as f:
        return json.load(f)
