#!/usr/bin/env python3
# project test runner

import os
import sys
import unittest

here = os.path.dirname(os.path.abspath(__file__))


def listed_misses():
    path = os.path.join(here, "known_misses.txt")
    if not os.path.isfile(path):
        return set()
    return {line.split("#")[0].strip() for line in open(path) if line.split("#")[0].strip()}


def flatten(suite):
    for item in suite:
        if isinstance(item, unittest.TestSuite):
            yield from flatten(item)
        else:
            yield item


def main():
    suite = unittest.defaultTestLoader.discover(here, pattern="test_*.py", top_level_dir=here)
    misses = listed_misses()
    passed = failed = listed = 0
    for case in flatten(suite):
        name = case.id()
        result = unittest.TestResult()
        case.run(result)
        problems = result.failures + result.errors
        if not problems and not result.skipped:
            passed += 1
            print(f"pass  {name}", flush=True)
        elif result.skipped:
            failed += 1
            print(f"FAIL  {name} (skipped, which counts as a failure)", flush=True)
        elif name in misses:
            listed += 1
            print(f"miss  {name} (listed in tests/known_misses.txt)", flush=True)
        else:
            failed += 1
            print(f"FAIL  {name}", flush=True)
            for _, trace in problems:
                print(trace, flush=True)
    if listed:
        print(f"{listed} listed misses")
    print(f"{passed} passed, {failed + listed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
