# ============================================================================
# conftest.py    Shared fixtures of the Python tests
# ============================================================================
import os
import shutil

# One BLAS thread for the tests and the post runs they start. Left to
# itself OpenBLAS spins a thread per core through the whole run.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import pytest

from make_cases import CASES


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def stage(tmp_path):
    """Copy case files into a run folder under the names a bench writes."""
    def copy(pairs):
        for case, name in pairs.items():
            shutil.copyfile(CASES / case, tmp_path / name)
        return tmp_path
    return copy
