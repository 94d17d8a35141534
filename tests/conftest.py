import pathlib
import shutil

import pytest

SPICE = pathlib.Path(__file__).resolve().parents[1] / "spice"


@pytest.fixture
def edited_cells(tmp_path):
    """A copy of the cell netlists with one text replaced in one file, as a folder."""
    def edit(name, old, new):
        folder = tmp_path / "spice"
        if not folder.exists():
            shutil.copytree(SPICE, folder)
        path = folder / name
        text = path.read_text().replace(old, new)
        assert text != path.read_text()
        path.write_text(text)
        return folder
    return edit
