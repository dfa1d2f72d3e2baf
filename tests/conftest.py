import pytest

from ipolate.kit import Kit
from ipolate.liberty.read import header_from_group, read_header

CORNER = "tt_025C_1v80"


# KIT LIBERTY AT THE SAMPLE CORNER

@pytest.fixture(scope="module")
def liberty():
    return Kit().liberty(CORNER)


@pytest.fixture(scope="module")
def header(liberty):
    return header_from_group(read_header(liberty))
