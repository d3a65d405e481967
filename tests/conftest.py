import pytest

from metalgridcheck.kit import Kit


@pytest.fixture(scope="session")
def kit():
    return Kit()


@pytest.fixture(scope="session")
def template(kit):
    return kit.template()
