# Checks not yet in CI

`flow_example_checks.py` runs `make flow-example` (issue 7, examples/orfs/) as tests: zero detailed-route violations
and a clean kit DRC on the merged GDS. It passes (about 4 minutes), and is kept out of CI for now because of CI's
time budget; move it to tests/test_14_flow_example.py to have CI run it.

