import pytest


@pytest.fixture
def stand_in_kit(tmp_path, monkeypatch):
    """A PDK_ROOT that holds only the kit's ngspice init file."""
    spiceinit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    spiceinit.parent.mkdir(parents=True)
    spiceinit.write_text("* stand-in\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return spiceinit
