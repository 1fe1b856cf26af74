"""The kit's PCell library (SG13_dev), loaded with a temporary folder of this process's own."""

import os
import sys
import tempfile

KLAYOUT_TECH = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path += [KLAYOUT_TECH + "/python", KLAYOUT_TECH + "/python/pycell4klayout-api/source/python"]

# While it loads, the library writes each PCell module's preprocessed copy under one
# fixed name in the temporary folder and deletes it again, so two layouts built at
# once (the planted faults' builds) can delete each other's copy.
with tempfile.TemporaryDirectory() as folder:
    tempfile.tempdir = folder
    try:
        import sg13g2_pycell_lib  # noqa: E402,F401
    finally:
        tempfile.tempdir = None
