import pytest

from ilmos import spice


# STAND-IN NGSPICE
# A shell script in place of ngspice, so that the runner's checks can be driven
# without a simulation.
@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    kit = tmp_path / "pdk" / spice.KIT / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* empty\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    tool = tmp_path / "ngspice"

    def install(script):
        tool.write_text("#!/bin/sh\n" + script + "\n")
        tool.chmod(0o755)
        monkeypatch.setattr(spice.NGspiceSimulator, "spice_exe", [str(tool)])

    return install
