"""Production trim of bunker-rail: the procedure (trim/procedure.py) and the tester's command
line for it, one die at a time with no simulator (trim/tester.py, `python3 -m trim`)."""
