#!/usr/bin/env python3
# Runs the test_*.py files of a folder (default: this one) and ends with "N passed, N failed"

import os
import sys
import unittest


class CountingResult(unittest.TextTestResult):
    def __init__(self, *arguments, **keywords):
        super().__init__(*arguments, **keywords)
        self.passed = []
        self.missed = []

    def addSuccess(self, test):
        super().addSuccess(test)
        self.passed.append(test)

    def addFailure(self, test, error):
        super().addFailure(test, error)
        self.missed.append(test)

    def addError(self, test, error):
        super().addError(test, error)
        self.missed.append(test)

    # a skipped test counts as failed
    def addSkip(self, test, reason):
        super().addSkip(test, reason)
        self.missed.append(test)

    def addSubTest(self, test, subtest, error):
        super().addSubTest(test, subtest, error)
        if error is not None and test not in self.missed:
            self.missed.append(test)

    def addUnexpectedSuccess(self, test):
        super().addUnexpectedSuccess(test)
        self.missed.append(test)


def main():
    here = os.path.abspath(sys.argv[1]) if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))
    if not os.path.isdir(here):
        print("tests = %s: not a folder" % here)
        return 1
    suite = unittest.defaultTestLoader.discover(here, pattern="test_*.py", top_level_dir=here)
    runner = unittest.TextTestRunner(verbosity=2, resultclass=CountingResult, stream=sys.stdout)
    result = runner.run(suite)

    for test in result.missed:
        print("miss: %s" % test.id())
    print("%d passed, %d failed" % (len(result.passed), len(result.missed)))
    return 0 if not result.missed and result.testsRun > 0 else 1


if __name__ == "__main__":
    sys.exit(main())
