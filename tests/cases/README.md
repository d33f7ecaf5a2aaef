The raw waveform files that the tests read are written into this folder by make_cases.py at the start of every test session (tests/conftest.py calls it), and are never committed. It runs ngspice for the files named ngspice_*.

The netlists in merge_fingers/ are written by hand, in the form that Magic's extraction takes, for tests/test_merge_fingers.py, and are committed. The tests also simulate mirror.spice and hbt_mirror.spice with the kit's models, hbt_mirror.spice with the HBT mismatch models at three seeds.
