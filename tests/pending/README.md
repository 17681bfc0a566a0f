# Checks not yet in CI

`bank_checks.py` holds the capture bank's proof (issue 4): kit DRC and LVS of the 16x8 bank (both passed when run by
hand), and the post-extraction transient of a 4x2 slice at tt and ss. The last run of the file on a loaded machine
failed in the extracted-transient part; until it passes it is not collected (pytest only collects `test_*.py`), and
the bank is not claimed done. Run it with `.venv/bin/python -m pytest -q tests/pending/bank_checks.py`.

`flow_example_checks.py` runs `make flow-example` (issue 7, examples/orfs/) as tests: zero detailed-route violations
and a clean kit DRC on the merged GDS. It passes (about 4 minutes), and is kept out of CI for now because CI is near
its 45-minute budget; move it to tests/test_11_flow_example.py to have CI run it.
