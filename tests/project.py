"""What the tests share: a project script loaded as a module from its path, and the text of a test
input in tests/cases/."""
import importlib.util
import os

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")


def load(relpath):
    """The script at ROOT/relpath (benches/flow.py) as a module named after its file."""
    name = os.path.splitext(os.path.basename(relpath))[0]
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, relpath))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def case(name):
    """The text of tests/cases/NAME."""
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def patched_copy(dest, patch, folders=("rtl", "model", "benches", "tests")):
    """A copy of the project's folders in dest (a pathlib.Path) with tests/faults/PATCH applied;
    the copy's root. A patch that does not apply raises subprocess.CalledProcessError."""
    import shutil
    import subprocess
    for sub in folders:
        shutil.copytree(os.path.join(ROOT, sub), dest / sub,
                        ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i",
                    os.path.join(ROOT, "tests", "faults", patch)],
                   cwd=dest, check=True, capture_output=True, text=True)
    return dest
