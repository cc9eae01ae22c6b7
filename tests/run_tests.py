#!/usr/bin/env python3
"""Run the project's own tests (tests/test_*.py) and print one line per failure and a total.

A test listed in tests/known_misses.txt (id, then a reason) that fails is printed as a
listed miss and does not fail the run; a listed test that passes is reported so that its
line can be removed. Any other failure or error exits 1."""

import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))


def known_misses():
    path = os.path.join(HERE, "known_misses.txt")
    misses = {}
    if os.path.isfile(path):
        for raw in open(path):
            line = raw.split("#", 1)[0].strip()
            if line:
                test_id, _, reason = line.partition(" ")
                if not reason.strip():
                    sys.exit(f"{path}: '{test_id}' has no reason")
                misses[test_id] = reason.strip()
    return misses


def main():
    sys.path.insert(0, HERE)
    suite = unittest.defaultTestLoader.discover(HERE, pattern="test_*.py", top_level_dir=HERE)
    result = unittest.TestResult()
    suite.run(result)
    misses = known_misses()
    failed = [(test.id(), text) for test, text in result.failures + result.errors]
    hard = [(i, text) for i, text in failed if i not in misses]
    listed = [i for i, _ in failed if i in misses]
    for i, text in hard:
        print(f"FAIL {i}\n{text}")
    for i in listed:
        print(f"listed miss {i}: {misses[i]}")
    for i in misses:
        if i not in listed:
            print(f"note: listed miss {i} did not fail; remove its line")
    passed = result.testsRun - len(failed)
    print(f"listed misses (failing, listed in tests/known_misses.txt): {len(listed)}")
    print(f"{passed} passed, {len(hard)} failed")
    if result.testsRun == 0:
        print("no tests ran")
        return 1
    return 1 if hard else 0


if __name__ == "__main__":
    sys.exit(main())
