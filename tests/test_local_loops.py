import subprocess
from pathlib import Path

import pytest

from measure import local_loops, netlist

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "tests" / "cases" / "loops_extracted.spice"
BENCH = local_loops.BENCH.read_text()


def schematic():
    return "\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in ("mdac_core", "ota_fc", "bias_gen"))


def by_loop(breaks):
    return {loop: (gate, [device.path for device in devices]) for loop, _, gate, devices in breaks}


def test_extracted_core_found_by_nets():
    found = by_loop(local_loops.find_breaks(EXTRACTED.read_text(), BENCH))
    assert found["amp_n"] == ("xamp.xota_sinkn", ["xamp.x12"])
    assert found["ufb_n"] == ("xufb.xota_sinkn", ["xufb.x12"])
    # two fingers, one of them with drain and source exchanged
    assert found["amp_p"] == ("xamp.xota_sinkp", ["xamp.x15", "xamp.x16"])
    assert found["follower"] == ("xbias.d1", ["xbias.xmf"])


def test_schematic_core_found_by_nets():
    found = by_loop(local_loops.find_breaks(schematic(), BENCH))
    assert found["amp_n"] == ("xamp.xota.sinkn", ["xamp.xota.xm16"])
    assert found["ufb_p"] == ("xufb.xota.sinkp", ["xufb.xota.xm21"])
    assert found["follower"] == ("xbias.d1", ["xbias.xmf"])


def test_deck_breaks_every_finger():
    text = local_loops.deck("header.spice", "cells.spice", local_loops.find_breaks(EXTRACTED.read_text(), BENCH))
    assert "XREPLICA_amp_p_1 xamp.xota_bsp break_amp_p xamp.xota_boostp avdd sg13_lv_pmos" in text
    assert "XREPLICA_amp_p_2 xamp.xota_boostp break_amp_p xamp.xota_bsp avdd sg13_lv_pmos" in text
    assert "VBREAK_amp_n break_amp_n xamp.xota_sinkn dc 0 ac 0" in text
    assert "alter @n.xamp.x16.nsg13_lv_pmos[mult] = 1e-6" in text
    assert "let value = @n.xbias.xmf.nsg13_lv_nmos[$param]" in text
    assert text.count("wrdata loop_") == 10


def test_missing_booster_fails():
    text = "\n".join(line for line in EXTRACTED.read_text().splitlines() if not line.startswith("X12 "))
    with pytest.raises(netlist.NetlistError, match="xamp.xota.sinkn"):
        local_loops.find_breaks(text, BENCH)


def test_unterminated_subcircuit_fails():
    text = EXTRACTED.read_text().replace(".ends bias_gen", "")
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        local_loops.find_breaks(text, BENCH)


def test_instance_with_wrong_port_count_fails():
    bench = BENCH.replace("XBIAS vbn vbncas vbp vbpcas rate 0", "XBIAS vbn vbncas vbp vbpcas rate")
    with pytest.raises(netlist.NetlistError, match="ports of bias_gen"):
        local_loops.find_breaks(EXTRACTED.read_text(), bench)


def fake_ngspice(log, tables=False):
    def run(command, cwd, stdout, stderr):
        stdout.write(log)
        if tables:
            for loop, *_ in local_loops.LOOPS:
                for rate, _ in local_loops.RATES:
                    (Path(cwd) / f"loop_{loop}_{rate}.txt").write_text("frequency\n")
        return subprocess.CompletedProcess(command, 0)
    return run


def bench(tmp_path, capsys):
    status = local_loops.main(["--header", "header.spice", "--netlist", str(EXTRACTED), "--folder", str(tmp_path)])
    return status, capsys.readouterr()


def test_simulator_error_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(local_loops.subprocess, "run", fake_ngspice("Error: no such device\n"))
    status, out = bench(tmp_path, capsys)
    assert status == 1
    assert "no such device" not in out.out
    assert "Error" in out.err


def test_unreadable_tables_fail(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(local_loops.subprocess, "run", fake_ngspice("Note: done\n", tables=True))
    status, out = bench(tmp_path, capsys)
    assert status == 1
    assert "fewer than two rows" in out.err
    assert "booster_phase_margin_deg" not in out.out


def test_missing_environment_fails(capsys, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert local_loops.main([]) == 1
