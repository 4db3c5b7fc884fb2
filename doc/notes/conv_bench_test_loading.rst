Test run passed with a test file that failed to load
====================================================

What failed
-----------

``make test`` printed "130 passed, 0 failed" and exited 0 while one test file
had stopped while loading, so its 38 tests never ran.

Cause
-----

In single-process mode tcltest's ``runAllTests`` catches an error from sourcing
a test file, prints "Test file error" and carries on. The counts and the exit
status came only from the tests that ran.

Fix
---

tests/all.tcl sources each file itself. A file that raises an error while
loading, or that runs no test, is listed under "test files that did not run"
and makes the run exit 1.
