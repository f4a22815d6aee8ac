import pytest

from zarif_sizer import bias, devices, transconductor
from zarif_sizer.prototype import butterworth
from zarif_sizer.synthesis import get_section


@pytest.fixture(scope="session")
def tables():
    return devices.load()


@pytest.fixture(scope="session")
def section_b():
    return get_section("b").size(butterworth(1e6, "lowpass", 1.0), 10e-12, 10e-12)


# sizing takes about 10 s, so the modules that judge the design share one
@pytest.fixture(scope="session")
def designed(tables, section_b):
    return transconductor.design(section_b.gm, 1e6, section_b, 1.2, tables)


@pytest.fixture(scope="session")
def passives():
    return devices.load_passives()


# the bias design takes about 90 s, so it is shared too
@pytest.fixture(scope="session")
def bias_design(designed, tables, passives):
    return bias.design(designed, 1.2, tables, passives)
