import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import adc_dc  # noqa: E402
import adc_wake  # noqa: E402


def test_main_fails_without_the_signoff_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VREF"):
        monkeypatch.delenv(name, raising=False)
    assert adc_dc.main() == 1
    assert "environment" in capsys.readouterr().err


def test_adc_wake_fails_without_the_signoff_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VREF"):
        monkeypatch.delenv(name, raising=False)
    assert adc_wake.main() == 1
    assert "environment" in capsys.readouterr().err
