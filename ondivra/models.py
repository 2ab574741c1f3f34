"""The kit's ngspice models cut to what a deck uses, built at run time (nothing of the kit is
committed).

ngspice spends about 4 s reading $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice for
every run, nearly all of it on continuous/models_fet.spice (2 MB, every device the kit has).
subset(section, devices) writes build/models/<section>__<key>.lib.spice: the kit's `.lib
<section>` with every `.include` expanded in place (paths as the kit resolves them) and every
`.subckt sky130_fd_pr__...` block dropped that is not one of `devices`; every other line (the
`.option scale`, the parameters, the corner and mismatch files) is kept as the kit has it.
A deck reads it with `.lib <path> <section>`, as it would the kit's.  tests/test_models.py
proves that a reference simulation gives the same figures with the subset and with the kit's
whole library.

Run: python3 -m ondivra.models SECTION DEVICE...   (prints the subset's path)
"""
import hashlib
import os
import re
import sys

from ondivra import common

_INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+\"?([^\"\s]+)\"?", re.I)
_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
_ENDS = re.compile(r"^\s*\.ends\b", re.I)
DEVICE = re.compile(r"\bsky130_fd_pr__\w+", re.I)


def _expand(path, out, depth=0):
    if depth > 20:
        common.fail(f"{path}: .include nested more than 20 deep")
    common.need_file(path, "kit model file")
    base = os.path.dirname(path)
    with open(path) as f:
        for raw in f:
            m = _INCLUDE.match(raw)
            if m:
                _expand(os.path.normpath(os.path.join(base, m.group(1))), out, depth + 1)
            else:
                out.append(raw.rstrip("\n"))


def section_lines(section, lib=None):
    """The kit's `.lib section` with its includes expanded (the lines between .lib and .endl)."""
    lib = lib or common.kit_models_lib()
    lines = open(lib).read().splitlines()
    start = [k for k, ln in enumerate(lines) if re.match(rf"\s*\.lib\s+{re.escape(section)}\s*$", ln, re.I)]
    if len(start) != 1:
        common.fail(f"{lib}: no single `.lib {section}` section")
    end = next((k for k in range(start[0] + 1, len(lines))
                if re.match(rf"\s*\.endl\s+{re.escape(section)}\s*$", lines[k], re.I)), None)
    if end is None:
        common.fail(f"{lib}: `.lib {section}` has no `.endl {section}`")
    out = []
    base = os.path.dirname(lib)
    for ln in lines[start[0] + 1:end]:
        m = _INCLUDE.match(ln)
        if m:
            _expand(os.path.normpath(os.path.join(base, m.group(1))), out)
        else:
            out.append(ln)
    return out


def keep_devices(lines, devices):
    """The lines without the sky130_fd_pr subcircuits that are not in `devices`; returns
    (lines, names of the device subcircuits kept)."""
    want = {d.lower() for d in devices}
    out, kept, skip = [], set(), False
    for ln in lines:
        m = _SUBCKT.match(ln)
        if m:
            name = m.group(1).lower()
            skip = name.startswith("sky130_fd_pr__") and name not in want
            if not skip and name in want:
                kept.add(name)
        if not skip:
            out.append(ln)
        elif _ENDS.match(ln):
            skip = False
    return out, kept


def devices_in(*paths):
    """The kit device names (sky130_fd_pr__*) that SPICE files instantiate."""
    found = set()
    for p in paths:
        with open(common.need_file(p, "netlist")) as f:
            for ln in f:
                s = ln.lstrip()
                if s[:1] in ("X", "x", "M", "m", "+"):
                    found |= {d.lower() for d in DEVICE.findall(ln)}
    return sorted(found)


def subset(section, devices, out_dir=None):
    """Path of the subset of the kit's `.lib section` holding only `devices` (built once per
    kit, section, section text and device set; written atomically, so parallel runs may share
    it).  The key holds a hash of the section's text with its includes expanded: a kit whose
    models change under the same path (another corner's models in this section, an update)
    never reuses a subset made from the old ones."""
    devices = sorted({d.lower() for d in devices})
    lib = common.kit_models_lib()
    text = section_lines(section, lib)
    key = hashlib.sha1("\n".join([os.path.realpath(lib), section] + devices + text).encode()).hexdigest()[:12]
    out_dir = out_dir or os.path.join(common.BUILD, "models")
    path = os.path.join(out_dir, f"{section}__{key}.lib.spice")
    if os.path.exists(path):
        return path
    lines, kept = keep_devices(text, devices)
    missing = sorted(set(devices) - kept)
    if missing:
        common.fail(f"{lib} section {section} defines no subcircuit {', '.join(missing)}")
    os.makedirs(out_dir, exist_ok=True)
    tmp = f"{path}.{os.getpid()}.tmp"
    with open(tmp, "w") as f:
        f.write(common.header(f"python3 -m ondivra.models {section} {' '.join(devices)}", "*"))
        f.write(f"* The kit's {lib} section {section}, includes expanded, kit devices other than "
                f"{', '.join(devices) or '(none)'} left out.\n")
        f.write(f".lib {section}\n" + "\n".join(lines) + f"\n.endl {section}\n")
    os.replace(tmp, path)
    return path


def main(argv):
    if len(argv) < 2:
        common.fail("usage: python3 -m ondivra.models SECTION DEVICE...")
    print(subset(argv[0], argv[1:]))


if __name__ == "__main__":
    common.cli(main)
