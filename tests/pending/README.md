# Checks not yet in CI

`liberty_checks.py` holds the Liberty checks (issue 2/5): OpenSTA reads each views/palet_*.lib without warnings,
a two-flop path timed on both clock edges, one re-simulated arc per cell within 10 % of its table, a halved delay
caught, and the committed files equal to regenerated ones. The Liberty writer landed at the end of a session
before this file had a full run; it joins CI (as tests/test_06_liberty.py) once it has passed.
