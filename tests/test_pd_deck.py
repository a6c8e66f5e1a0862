# ----------------------------------------------------------------------------
# test_pd_deck.py  kick timing of the power-down testbench
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "pd.sp"

RELEASE = 2.05e-9
FIN = 40e9

# The bias line of the stand-in is one RC that starts to charge at release,
# so it enters the 1% band tau * ln(100) later.
STAND_IN = """\
pd testbench control section on an RC stand-in
.param vdd     = 3.6
.param fin     = {fin}
.param vpk     = 0.2
.param release = {release}

vdut   vcc   0 {{vdd}}
vsrcp  srcp  0 sin(0 {{vpk/2}}  {{fin}})
vsrcn  srcn  0 sin(0 {{-vpk/2}} {{fin}})
rsrcp  srcp  outp 50
rsrcn  srcn  outn 50
rloadp vcc   outp 1k
rloadn vcc   outn 1k

.subckt stand_in
vstep  drive 0 pwl(0 0 {{release}} 0 {{release + 1p}} 0.9)
rline  drive vbnh 1k
cline  vbnh  0 {capacitance}
rldp   ldp   0 1k
rldn   ldn   0 1k
.ends
xdut   stand_in
ikick  xdut.ldn xdut.ldp pulse(0 40u 0 5p 5p 10p 100n)

"""


def control_section():
    text = DECK.read_text()
    start = text.find(".csparam")
    if start < 0:
        raise AssertionError(f"{DECK.name} has no .csparam line")
    return text[start:]


def run_stand_in(folder, tau):
    deck = STAND_IN.format(fin=FIN, release=RELEASE, capacitance=tau / 1e3)
    (folder / "run.sp").write_text(deck + control_section())
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    return subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=120)


def printed(result, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout[-2000:]
    return float(found[0])


# ----------------------------------------------------------------------------
# Settled and unsettled bias
# ----------------------------------------------------------------------------

def test_kick_follows_bias_settling(tmp_path):
    tau = 4e-9
    result = run_stand_in(tmp_path, tau)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr

    settle = printed(result, "bias_settle_ns")
    assert settle == pytest.approx(1e9 * tau * math.log(100), abs=0.02)

    header, *rows = (tmp_path / "pd.txt").read_text().splitlines()
    assert header.split() == ["time", "outp", "outn", "isupply"]
    stop = float(rows[-1].split()[0])
    kick = RELEASE + 1e-9 * settle + 1e-9
    assert stop == pytest.approx(kick + 3e-9 + 80 / FIN, abs=1e-12)


def test_unsettled_bias_stops_the_deck(tmp_path):
    result = run_stand_in(tmp_path, 12e-9)
    assert result.returncode != 0
    assert re.search(r"^Error: bias line vbnh still moves", result.stdout, re.MULTILINE)
    assert "bias_settle_ns" not in result.stdout
    assert not (tmp_path / "pd.txt").exists()
