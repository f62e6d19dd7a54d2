"""Refusals and reports of Lunt's rule checks."""
import sys


class Refusal(Exception):
    """An input the check cannot judge: reported on stderr, exit 2."""


def refused(check, refusal):
    """One line "CHECK: error: ..." on stderr; the exit status, 2."""
    sys.stderr.write(f"{check}: error: {refusal}\n")
    sys.stderr.flush()
    return 2


def report(check, cell, findings, passed):
    """Each finding and then the summary line on stdout; the exit status, 1 on any finding."""
    for finding in findings:
        print(f"{check}: {cell}: {finding}")
    if findings:
        print(f"{check}: {cell}: FAIL, {len(findings)} finding{'' if len(findings) == 1 else 's'}")
    else:
        print(f"{check}: {cell}: PASS, {passed}")
    sys.stdout.flush()
    return 1 if findings else 0
