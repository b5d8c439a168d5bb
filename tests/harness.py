# Test case plumbing

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "sim"))
from spice import BenchError  # noqa: E402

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


def finish():
    print(f"{results.count(True)} passed, {results.count(False)} failed")
    sys.exit(0 if all(results) else 1)
