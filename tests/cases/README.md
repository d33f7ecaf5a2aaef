The raw waveform files that the tests read are written into this folder by make_cases.py at the start of every test session (tests/conftest.py calls it), and are never committed. It runs ngspice for the files named ngspice_*.
