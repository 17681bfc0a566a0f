# Checks not yet in CI

`bank_checks.py` holds the capture bank's proof (issue 4): kit DRC and LVS of the 16x8 bank (both passed when run by
hand), and the post-extraction transient of a 4x2 slice at tt and ss. The last run of the file on a loaded machine
failed in the extracted-transient part; until it passes it is not collected (pytest only collects `test_*.py`), and
the bank is not claimed done. Run it with `.venv/bin/python -m pytest -q tests/pending/bank_checks.py`.

`liberty_checks.py` holds the Liberty checks (issue 2/5): OpenSTA reads each views/palet_*.lib without warnings,
a two-flop path timed on both clock edges, one re-simulated arc per cell within 10 % of its table, a halved delay
caught, and the committed files equal to regenerated ones. The Liberty writer landed at the end of a session
before this file had a full run; it joins CI (as tests/test_06_liberty.py) once it has passed.

`flow_example_checks.py` runs `make flow-example` (issue 7, examples/orfs/) as tests: zero detailed-route violations
and a clean kit DRC on the merged GDS. It passes (about 4 minutes), and is kept out of CI for now because CI is near
its 45-minute budget; move it to tests/test_11_flow_example.py to have CI run it.
