"""Fixtures shared by the project's tests"""

import pytest


@pytest.fixture
def dummy_inputs(tmp_path):
    """A header and a cell netlist of one comment line each, in place of those that signoff writes for a bench."""
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return header, netlist
