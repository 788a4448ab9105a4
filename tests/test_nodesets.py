import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import nodesets  # noqa: E402

# Node values of a made-up top at two supplies: every labelled node is a + b*VDD exactly.
NODES = {
    "xsystem.xdut.vref": (0.9, 0.0),                 # a reference, no supply dependence
    "xsystem.xdut.xpgood.ok": (0.0, 1.0),            # a logic node at VDD
    "xsystem.xdut.xm1.xota_x": (-0.8, 1.0),          # 0.8 V under VDD
    "xsystem.xdut.xm1.rangeb": (0.0, 1.0),           # left out: the range select
    "xsystem.xdut.ib1": (0.82, 0.0),                 # left out: the bias loop
    "xsystem.xdut.xm1.net_9_25_70_1": (0.3, 0.0),    # not labelled
    "n.xsystem.xdut.xm1.x7.nsg13_hv_nmos#gp": (0.1, 0.0),  # a device's inner node
}


def write_run(folder, vdd, ready=1.2):
    folder.mkdir(parents=True)
    names = ["time", "ready", "vdd", "vddd", *NODES]
    values = [29e-6, ready, vdd, 1.2, *(a + b * vdd for a, b in NODES.values())]
    rows = [" ".join(f"{value:.6e}" for value in values)]
    (folder / "state.txt").write_text(" ".join(names) + "\n" + "\n".join([rows[0].replace("2.9", "2.8", 1), rows[0]]) + "\n")


def hints(text):
    return dict(re.findall(r"^\.nodeset v\((\S+)\)=\{(.*)\}$", text, re.M))


def test_fit_follows_the_supply(tmp_path, capsys):
    write_run(tmp_path / "tt_fast_0", 3.3)
    write_run(tmp_path / "ss_cold_fast_0", 2.7)
    nodesets.main([str(tmp_path)])
    found = hints(capsys.readouterr().out)
    assert set(found) == {"xsystem.xdut.vref", "xsystem.xdut.xpgood.ok", "xsystem.xdut.xm1.xota_x"}
    for name, expression in found.items():
        a, b = NODES[name]
        for vdd in (2.7, 3.0, 3.6):
            assert eval(expression, {"vdd": vdd}) == pytest.approx(a + b * vdd, abs=2e-4)


def test_refuses_one_supply(tmp_path):
    write_run(tmp_path / "tt_fast_0", 3.3)
    write_run(tmp_path / "tt_fast_1", 3.3)
    with pytest.raises(SystemExit, match="two supplies"):
        nodesets.main([str(tmp_path)])


def test_refuses_a_start_without_ready(tmp_path):
    write_run(tmp_path / "tt_fast_0", 3.3)
    write_run(tmp_path / "ss_cold_fast_0", 2.7, ready=0.1)
    with pytest.raises(SystemExit, match="READY is not high"):
        nodesets.main([str(tmp_path)])


def test_refuses_a_missing_run(tmp_path):
    write_run(tmp_path / "tt_fast_0", 3.3)
    with pytest.raises(SystemExit, match="fewer than two runs"):
        nodesets.main([str(tmp_path)])


def test_refuses_a_state_that_is_not_finite(tmp_path):
    write_run(tmp_path / "tt_fast_0", 3.3)
    write_run(tmp_path / "ss_cold_fast_0", 2.7, ready=float("nan"))
    with pytest.raises(SystemExit, match="not finite"):
        nodesets.main([str(tmp_path)])
