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


# ABSOLUTE TOLERANCE
# pytest.approx also passes anything within 1e-12 of the expected value, which swallows
# every comparison of capacitances in farads, times in seconds or Kf. The tests work in SI
# units, so approx here keeps pytest's relative default and drops its absolute one.
_approx = pytest.approx


def approx(expected, rel=None, abs=None, nan_ok=False):
    if abs is None:
        abs = 0.0
        if rel is None:
            rel = 1e-6
    return _approx(expected, rel=rel, abs=abs, nan_ok=nan_ok)


pytest.approx = approx
