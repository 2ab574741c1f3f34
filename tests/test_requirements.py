"""Every third-party module the project imports is installed by the project's own install step
(`make deps`: requirements.txt through pip, the Makefile's APT_PACKAGES through apt-get), and
requirements.txt names nothing the project does not use.

Imports are read with ast from every .py of ondivra/, bench/, tests/, cells/ and flow/ (imports
inside functions too).  Not third-party: the standard library (sys.stdlib_module_names), our
own packages (ondivra, bench, tests) and local modules (a .py beside the importing file or in
tests/ and tests/cases/, e.g. conftest).  klayout counts as third-party: it is imported as
klayout.db, and requirements.txt pins it (on this machine pip finds it already installed in the
EDA tools' Python, /opt/eda, and leaves it; elsewhere pip installs the same version).  A module
is mapped to the distribution that provides it with importlib.metadata; the pinned version must
be the one installed.  Damaged copies of requirements.txt (PyYAML, numpy or klayout removed, a
package nobody imports added) must fail."""
import ast
import importlib.metadata as md
import os
import re
import sys

import pytest

from conftest import REPO

ROOTS = ("ondivra", "bench", "tests", "cells", "flow")
OWN = {"ondivra", "bench", "tests"}
LOCAL_DIRS = (os.path.join(REPO, "tests"), os.path.join(REPO, "tests", "cases"))
REQUIREMENTS = os.path.join(REPO, "requirements.txt")
MAKEFILE = os.path.join(REPO, "Makefile")
# Imports not installed by requirements.txt or APT_PACKAGES, each with the reason.  None today:
# a module may be listed here only with a reason a reviewer can check.
EXCEPTIONS = {}
# Requirements that nothing imports, each with what uses it.
NOT_IMPORTED = {"pytest-xdist": "pytest plugin: `make test` runs pytest -n (xdist) over the cores"}


def norm(name):
    return re.sub(r"[-_.]+", "-", name).lower()


def py_files(roots=ROOTS, repo=REPO):
    for r in roots:
        for d, dirs, files in os.walk(os.path.join(repo, r)):
            dirs[:] = [x for x in dirs if x != "__pycache__"]
            for f in files:
                if f.endswith(".py"):
                    yield os.path.join(d, f)


def local_names(path):
    """Modules importable as top-level names next to `path` and in the tests' folders."""
    names = set()
    for d in (os.path.dirname(path),) + LOCAL_DIRS:
        if os.path.isdir(d):
            for f in os.listdir(d):
                if f.endswith(".py"):
                    names.add(f[:-3])
                elif os.path.exists(os.path.join(d, f, "__init__.py")):
                    names.add(f)
    return names


def third_party_imports(files):
    """{top-level module: [files importing it]} for every import that is neither standard
    library nor ours."""
    out = {}
    for path in files:
        tree = ast.parse(open(path).read(), path)
        local = local_names(path)
        for n in ast.walk(tree):
            if isinstance(n, ast.Import):
                mods = [a.name for a in n.names]
            elif isinstance(n, ast.ImportFrom) and n.level == 0 and n.module:
                mods = [n.module]
            else:
                continue
            for mod in mods:
                top = mod.split(".")[0]
                if top in sys.stdlib_module_names or top in OWN or top in local:
                    continue
                out.setdefault(top, []).append(os.path.relpath(path, REPO))
    return out


def requirements(text):
    """{normalized name: pinned version or None} of a requirements file."""
    out = {}
    for ln in text.splitlines():
        ln = ln.split("#", 1)[0].strip()
        if not ln:
            continue
        m = re.match(r"([A-Za-z0-9][A-Za-z0-9._-]*)\s*(?:==\s*(\S+))?", ln)
        out[norm(m.group(1))] = m.group(2)
    return out


def apt_packages(makefile_text):
    m = re.search(r"^APT_PACKAGES\s*:?=\s*(.*)$", makefile_text, re.M)
    return m.group(1).split() if m else []


def install_errors(imports, req_text, makefile_text, exceptions=EXCEPTIONS):
    """Every import not installed by the install step, every unused requirement, every pin
    that is not the installed version (list of str)."""
    errs = []
    req = requirements(req_text)
    apt = {norm(p[len("python3-"):]) for p in apt_packages(makefile_text)
           if p.startswith("python3-")}
    dists = md.packages_distributions()
    provided = set()
    for mod, files in sorted(imports.items()):
        if mod in exceptions:
            continue
        names = {norm(d) for d in dists.get(mod, [])}
        if not names:
            errs.append(f"{mod} (imported by {files[0]}) is installed by no distribution here")
            continue
        if not names & (set(req) | apt):
            errs.append(f"{mod} (imported by {files[0]}; distribution {sorted(names)}) is "
                        f"in neither requirements.txt nor the Makefile's APT_PACKAGES")
        provided |= names
    for name, pin in sorted(req.items()):
        if name not in provided and name not in {norm(k) for k in NOT_IMPORTED}:
            errs.append(f"requirements.txt names {name}, which nothing imports")
        if pin is None:
            errs.append(f"requirements.txt: {name} has no pinned version")
            continue
        try:
            have = md.version(name)
        except md.PackageNotFoundError:
            errs.append(f"requirements.txt pins {name}=={pin}, which is not installed")
            continue
        if have != pin:
            errs.append(f"requirements.txt pins {name}=={pin}, installed is {have}")
    for mod in sorted(set(exceptions) - set(imports)):
        errs.append(f"exception {mod} is imported nowhere: drop it")
    return errs


@pytest.fixture(scope="module")
def imports():
    return third_party_imports(py_files())


def test_every_import_is_installed_by_the_project(imports):
    assert install_errors(imports, open(REQUIREMENTS).read(), open(MAKEFILE).read()) == []


def test_the_scan_finds_the_imports(imports):
    """Not a silent empty scan: the modules the project is known to import are found, and
    nothing of our own or of the standard library is counted."""
    assert {"klayout", "yaml", "numpy", "pytest"} <= set(imports), sorted(imports)
    assert not set(imports) & (OWN | {"conftest", "drc_damage", "os", "re"})
    assert all(not reason.strip() == "" for reason in EXCEPTIONS.values())


def test_make_deps_installs_requirements_and_apt():
    """The install step is what the test reads: make deps runs pip on requirements.txt and
    apt-get on APT_PACKAGES, and make test runs pytest with -n (the xdist plugin)."""
    mk = open(MAKEFILE).read()
    deps = re.search(r"^deps:\n((?:\t.*\n)+)", mk, re.M).group(1)
    assert "pip install" in deps and "-r requirements.txt" in deps
    assert "apt-get install" in deps and "$(APT_PACKAGES)" in deps
    assert re.search(r"-m pytest .*-n \$\(JOBS\)", mk)


@pytest.mark.parametrize("drop", ["PyYAML", "numpy", "klayout"])
def test_requirement_removed_fails(imports, drop):
    text = open(REQUIREMENTS).read()
    bad = re.sub(rf"^{drop}==.*\n", "", text, flags=re.M)
    assert bad != text
    errs = install_errors(imports, bad, open(MAKEFILE).read())
    assert any("neither requirements.txt nor" in e and norm(drop) in e for e in errs), errs


def test_unused_requirement_fails(imports):
    bad = open(REQUIREMENTS).read() + "nopkg==1.0\n"
    errs = install_errors(imports, bad, open(MAKEFILE).read())
    assert any("names nopkg, which nothing imports" in e for e in errs), errs


def test_wrong_pin_fails(imports):
    text = open(REQUIREMENTS).read()
    bad = re.sub(r"^PyYAML==\S+", "PyYAML==0.0.1", text, flags=re.M)
    assert bad != text
    errs = install_errors(imports, bad, open(MAKEFILE).read())
    assert any("pins pyyaml==0.0.1, installed is" in e for e in errs), errs


def test_import_of_an_uninstalled_module_fails(tmp_path):
    (tmp_path / "x.py").write_text("import nomodule_ondivra\n")
    found = third_party_imports([str(tmp_path / "x.py")])
    assert found == {"nomodule_ondivra": [os.path.relpath(str(tmp_path / "x.py"), REPO)]}
    errs = install_errors(found, open(REQUIREMENTS).read(), open(MAKEFILE).read())
    assert any("nomodule_ondivra" in e and "no distribution" in e for e in errs), errs


def test_apt_package_counts_as_installed(imports):
    """A module from an apt package named in APT_PACKAGES (python3-<dist>) is installed by the
    install step too: PyYAML moved from requirements.txt to APT_PACKAGES passes."""
    req = re.sub(r"^PyYAML==.*\n", "", open(REQUIREMENTS).read(), flags=re.M)
    mk = re.sub(r"^(APT_PACKAGES\s*:?=.*)$", r"\1 python3-pyyaml", open(MAKEFILE).read(),
                flags=re.M)
    assert install_errors(imports, req, mk) == []


def test_stale_exception_fails(imports):
    errs = install_errors(imports, open(REQUIREMENTS).read(), open(MAKEFILE).read(),
                          exceptions={"nomodule_ondivra": "test"})
    assert any("exception nomodule_ondivra is imported nowhere" in e for e in errs), errs
