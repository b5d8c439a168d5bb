# Test case plumbing

import pathlib
import subprocess
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "sim"))
from spice import BenchError, figures_of  # noqa: E402

results = []


def case(name, function):
    try:
        function()
        results.append(True)
        print(f"pass {name}")
    except Exception as error:  # every failure is a failed case
        results.append(False)
        print(f"FAIL {name}: {error}")


def expect(condition, text):
    if not condition:
        raise AssertionError(text)


def near(value, wanted, tolerance, text):
    expect(abs(value - wanted) <= tolerance, f"{text}: {value}, expected {wanted}")


def raises(function, words=""):
    # a bench error whose text holds the given words
    try:
        function()
    except BenchError as error:
        return words in str(error)
    return False


def run_deck(text):
    # an ngspice deck in a scratch folder: exit code, its output and the figures it printed
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        (folder / "check.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr, figures_of(result.stdout)


def finish():
    print(f"{results.count(True)} passed, {results.count(False)} failed")
    sys.exit(0 if all(results) else 1)
