# ----------------------------------------------------------------------------
# conftest.py  Device sweeps at tt_025C_1v80, run once for the whole session
# ----------------------------------------------------------------------------
import pytest

from chelm import devices
from chelm.kit import Kit
from chelm.spice import Pool

CORNER = "tt_025C_1v80"


@pytest.fixture(scope="session")
def tt_sweeps(tmp_path_factory):
    """The iv and cap sweeps of every device flavour at tt, as ngspice gave them."""
    kit = Kit()
    build = tmp_path_factory.mktemp("sweeps")
    return Pool(build, kit, CORNER, jobs=2).run(devices.sweep_decks(CORNER, kit))


@pytest.fixture(scope="session")
def tt_fits(tt_sweeps):
    return devices.fit(tt_sweeps, CORNER)
