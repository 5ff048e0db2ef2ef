# ============================================================================
# sizing/tests/conftest.py shared fixtures of the sizing tests
# ============================================================================

import pytest

from sizing import mismatch, netlist, spice, tables


@pytest.fixture(scope="session")
def table_set():
    return tables.pvt_tables()


@pytest.fixture(scope="session")
def pelgrom():
    return mismatch.read()


@pytest.fixture(scope="session")
def falling():
    return netlist.read_design(spice.ROOT / "sizing" / "sensor_falling.toml")


@pytest.fixture(scope="session")
def rising():
    return netlist.read_design(spice.ROOT / "sizing" / "sensor_rising.toml")
