# Project root on the import path, so the tests run from a clone without an install
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
