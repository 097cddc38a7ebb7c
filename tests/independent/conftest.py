"""Session fixtures of the independent checks, shared by their modules: the product's
outputs of the `measured`, `flops` and `latches` workspaces of tests/conftest.py (product,
five, lat_product, lat_lib) and the own runs compared with them (indep, more, lat,
lat_written; own_runs.py). Each is made once per session, whichever modules use it."""
from __future__ import annotations

import pytest

from .own_runs import (
    eight_run, gate_report, Indep, Lat, More, Product, product_of, run_indep, run_latches,
    run_more, run_written, Written, written_lib, WrittenLib,
)


@pytest.fixture(scope="session")
def product(measured, tmp_path_factory) -> Product:
    return product_of(measured, tmp_path_factory.mktemp("independent-product"))


@pytest.fixture(scope="session")
def indep(product, tmp_path_factory) -> Indep:
    return run_indep(product, tmp_path_factory.mktemp("independent").resolve())


@pytest.fixture(scope="session")
def five(request, tmp_path_factory) -> Product:
    """The product's report for the five flip-flops, read as a user would: `report
    --format json` of the `flops` workspace of tests/conftest.py (of `measured` where
    conftest defines no `flops`). The written Liberty of the four cells is not checked
    here."""
    try:
        ws = request.getfixturevalue("flops")
    except pytest.FixtureLookupError:
        ws = request.getfixturevalue("measured")
    return product_of(ws, tmp_path_factory.mktemp("independent-five"), lib=False)


@pytest.fixture(scope="session")
def more(five, tmp_path_factory) -> More:
    return run_more(five.report, tmp_path_factory.mktemp("independent-more").resolve())


@pytest.fixture(scope="session")
def lat_product(latches, tmp_path_factory) -> Product:
    """The report of the `latches` workspace of tests/conftest.py (gate_report)."""
    return gate_report(latches, tmp_path_factory.mktemp("independent-latches-product"))


@pytest.fixture(scope="session")
def lat(lat_product, tmp_path_factory) -> Lat:
    return run_latches(lat_product.report, tmp_path_factory.mktemp("independent-latches").resolve())


@pytest.fixture(scope="session")
def lat_lib(latches, tmp_path_factory) -> WrittenLib:
    """`report --format lib --run R` of the `latches` workspace, R the eight-cell run."""
    run = eight_run(latches)
    return WrittenLib(written_lib(latches, tmp_path_factory.mktemp("independent-latches-lib"), run), run)


@pytest.fixture(scope="session")
def lat_written(lat_lib, lat, tmp_path_factory) -> Written:
    return run_written(lat_lib.product, lat_lib.run, lat,
                       tmp_path_factory.mktemp("independent-latches-written").resolve())
