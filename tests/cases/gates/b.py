#!/usr/bin/env python3
"""a script of the completeness test's own cases (tests/gates/complete_test.py); never run"""
import sys
# NOGATE: fails only on a missing argument
if len(sys.argv) < 2:
    sys.exit("b: usage: b.py X")
