import pytest

from chrel import simulate


@pytest.fixture
def kit(tmp_path, monkeypatch):
    """A stand-in kit library under a PDK_ROOT of its own."""
    path = tmp_path / "pdk" / simulate.LIBRARY
    path.parent.mkdir(parents=True)
    path.write_text("* kit\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return path
