"""Run the project's own tests one class per process, several at a time.

Usage: python3 run_classes.py [WORKERS]. Each class's output goes to
build/unit/CLASS.log and is printed when it ends; the exit status is 1 if any
class failed or could not run, or if no test was found.
"""

import concurrent.futures
import os
import pathlib
import subprocess
import sys
import unittest

HERE = pathlib.Path(__file__).resolve().parent
LOGS = HERE.parent / "build/unit"


def classes():
    found = []
    suite = unittest.defaultTestLoader.discover(str(HERE), pattern="test_*.py")

    def walk(item):
        if isinstance(item, unittest.TestSuite):
            for sub in item:
                walk(sub)
        else:
            name = f"{type(item).__module__}.{type(item).__name__}"
            if name not in found:
                found.append(name)
    walk(suite)
    return found


def run(name):
    result = subprocess.run([sys.executable, "-m", "unittest", "-v", name], cwd=HERE,
                            capture_output=True, text=True)
    (LOGS / f"{name}.log").write_text(result.stdout + result.stderr)
    return name, result.returncode, result.stdout + result.stderr


def main():
    workers = int(sys.argv[1]) if len(sys.argv) > 1 else os.cpu_count()
    LOGS.mkdir(parents=True, exist_ok=True)
    # the whole-reference tests of test_zero_state take longest: start them first
    names = sorted(classes(), key=lambda name: not name.startswith("test_zero_state"))
    if not names:
        print("no test found")
        return 1
    failed = []
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        for name, code, output in pool.map(run, names):
            print(f"== {name}: {'ok' if code == 0 else 'FAILED'}")
            print(output.rstrip())
            if code != 0:
                failed.append(name)
    print(f"{len(names)} classes, {len(failed)} failed" + (": " + ", ".join(failed) if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
