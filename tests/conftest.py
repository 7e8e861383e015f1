import shutil

import pytest


def pytest_configure(config):
    config.addinivalue_line("markers", "tools(*names): programs the test runs; a missing one fails the test")


# A test whose simulator is missing fails rather than skips, so a machine without it cannot pass.
def pytest_runtest_setup(item):
    for mark in item.iter_markers("tools"):
        missing = [name for name in mark.args if shutil.which(name) is None]
        if missing:
            pytest.fail(f"{', '.join(missing)} not installed, so the test cannot run", pytrace=False)
