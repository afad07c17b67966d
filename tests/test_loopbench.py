import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import loopbench  # noqa: E402
from measure.spicedata import DataError  # noqa: E402

OTA = "xota vdd vss xp xn outp outn cmc nbias ncasc pcasc g4 ota"


def small_top(*ota_lines):
    return "\n".join([".subckt keacolumnamp vdd vss inp inn outp outn clk range ibias", *ota_lines,
                      "xcapp inp xp outn g4 g4b vdd vss capbank", ".ends keacolumnamp"]) + "\n"


@pytest.fixture
def no_ngspice(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("ngspice must not run in this test")
    monkeypatch.setattr(loopbench.subprocess, "run", refuse)


def test_probed_real_top():
    top = (ROOT / "spice" / "keacolumnamp.sp").read_text()
    probed = loopbench.probed_top(top).splitlines()
    original = top.splitlines()
    assert len(probed) == len(original) + 1
    ota = [line.split() for line in original if line.split()[:1] == ["xota"]][0]
    driven = ota[5], ota[6]
    assert probed[0].split()[:2] == [".subckt", "keacolumnamp_probed"]
    assert probed[0].split()[2:] == original[0].split()[2:]
    probes = [line for line in probed if line.startswith("xprobe")]
    assert probes == [f"xprobe ota_outp ota_outn {driven[0]} {driven[1]} probe run={{run}} common={{common}}"]
    renamed = [line.split() for line in probed if line.split()[:1] == ["xota"]]
    assert renamed == [ota[:5] + ["ota_outp", "ota_outn"] + ota[7:]]
    # every other line is kept as it was
    kept = [line for line in probed[1:] if not line.startswith(("xprobe", "xota"))]
    assert kept == [line for line in original[1:] if not line.startswith("xota")]


def test_probed_small_top():
    probed = loopbench.probed_top(small_top(OTA))
    assert "xota vdd vss xp xn ota_outp ota_outn cmc nbias ncasc pcasc g4 ota" in probed.splitlines()
    assert "xprobe ota_outp ota_outn outp outn probe run={run} common={common}" in probed.splitlines()


@pytest.mark.parametrize("lines", [(), (OTA, OTA.replace("xp xn", "xn xp"))])
def test_top_without_one_ota(lines):
    with pytest.raises(DataError, match="expected one ota instance"):
        loopbench.probed_top(small_top(*lines))


def test_ota_line_of_another_form():
    with pytest.raises(DataError, match="unexpected form"):
        loopbench.probed_top(small_top("xota vdd vss xp xn outp outn cmc nbias ncasc pcasc ota"))


@pytest.mark.xfail(strict=True, reason="probed_top takes the last word of the xota line as the cell name, "
                                       "so an inline ; comment, which ngspice accepts, is refused")
def test_ota_line_with_comment():
    probed = loopbench.probed_top(small_top(OTA + " ; the drawn core"))
    assert "xprobe ota_outp ota_outn outp outn probe run={run} common={common}" in probed.splitlines()


@pytest.mark.parametrize("text, label, params", [
    ("g1:range0=0,common=0,reset_phase=0,adc_on=1", "g1", {"range0": "0", "common": "0", "reset_phase": "0",
                                                            "adc_on": "1"}),
    ("g4_open:range0=1, adc_on = 0", "g4_open", {"range0": "1", "adc_on": "0"}),
])
def test_variant(text, label, params):
    assert loopbench.parse_variant(text) == (label, params)


@pytest.mark.parametrize("text", ["g1", "g1:", "1g:range0=0", "g 1:range0=0", "g1:range0", "g1:=1",
                                  "g1:range0=0,,common=0", "g1:range0="])
def test_bad_variant(text):
    with pytest.raises(DataError):
        loopbench.parse_variant(text)


def test_main_without_run_folder(monkeypatch, capsys, no_ngspice):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(ROOT)
    assert loopbench.main(["benches/stab.sp", "--variant", "g1:range0=0"]) != 0
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


@pytest.mark.parametrize("variants, message", [([], "give at least one --variant"),
                                               (["--variant", "g1"], "is not of the form")])
def test_main_refuses_before_ngspice(tmp_path, monkeypatch, capsys, no_ngspice, variants, message):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / name.lower()))
    monkeypatch.chdir(ROOT)
    assert loopbench.main(["benches/stab.sp", *variants]) != 0
    assert message in capsys.readouterr().err


def test_free_patterns_leave_their_nodes_out():
    voltages = {"xdut.xrange.xsets.mid": -0.09, "xdut.xp": 1.5, "xdut.xnoc.xgate1.mid": 3.0, "outp": 1.6,
                "xdut.midpoint": 2.0}
    kept = loopbench.nodesets(voltages, ["*.mid"])
    assert kept == [("outp", 1.6), ("xdut.midpoint", 2.0), ("xdut.xp", 1.5)]
    # the order of the patterns does not matter, and a pattern that matches nothing changes nothing
    assert loopbench.nodesets(voltages, ["xdut.xp", "*.mid"]) == loopbench.nodesets(voltages, ["*.mid", "xdut.xp"])
    assert loopbench.nodesets(voltages, ["*.nothing"]) == sorted(voltages.items())
    assert loopbench.nodesets(voltages, []) == sorted(voltages.items())


@pytest.mark.parametrize("free", [[""], ["*"], ["*.*"], ["*.mid", "?."]])
def test_free_pattern_must_name_something(free):
    with pytest.raises(DataError, match="must hold a name"):
        loopbench.nodesets({"outp": 1.6}, free)


SETTLED = "op_x = 1.5\nop_outp = 1.5\nop_outn = 1.5\nop_cmc = 0.8\nop_g1 = 0\nop_g8 = 0\nop_ph1 = 0\nop_ph2 = 3.3\n"
# the range latch settled low in a gain-4 static phase
OTHER_LATCH = SETTLED.replace("op_g1 = 0", "op_g1 = 3.29")


def fake_static(monkeypatch, tmp_path, failures):
    """static_run with ngspice replaced: each static run takes the next of failures, an error to raise or
    printed figures, then prints the switched run's state."""
    decks = []

    def run(folder, deck):
        text = (tmp_path / deck).read_text()
        decks.append((deck, text))
        (tmp_path / (deck[:-3] + ".log")).write_text(f"log of run {len(decks)}\n")
        if deck.endswith("_static.sp") and failures:
            failure = failures.pop(0)
            if failure.startswith("op_x"):
                return failure
            raise DataError(failure)
        return SETTLED

    voltages = {"xdut.xp": 1.5, "outp": 1.5, "outn": 1.5, "xdut.cmc": 0.8, "xdut.xrange.master4": 3.3,
                "xdut.xnoc.xgate1.mid": 3.0, "xdut.xnoc.clkb": 3.3, "vdd": 3.3, "xdut.g1": 0.0, "xdut.g8": 0.0,
                "xdut.ph1": 0.0, "xdut.ph2": 3.3}
    monkeypatch.setattr(loopbench, "run_ngspice", run)
    monkeypatch.setattr(loopbench, "node_voltages", lambda path, at: voltages)
    parts = ("title", "header.spice", "netlist.spice", "", [], [".control", "op", ".endc", ".end"])
    return decks, lambda: loopbench.static_run(str(tmp_path), parts, "g4", {"range0": "1"}, 899, ["*.mid"], [])


NO_OP = "ngspice failed on g4_static.sp: ['Error: The operating point could not be simulated successfully.']"


def test_static_run_retries_with_the_latch_free(monkeypatch, tmp_path, capsys):
    decks, run = fake_static(monkeypatch, tmp_path, [NO_OP])
    printed, op_error = run()
    assert op_error == 0 and printed["op_cmc"] == 0.8
    static = [text for deck, text in decks if deck == "g4_static.sp"]
    assert len(static) == 2
    assert ".nodeset v(xdut.xrange.master4)=3.3" in static[0]
    assert "xdut.xrange.master4" not in static[1] and ".nodeset v(outp)=1.5" in static[1]
    assert all("xgate1.mid" not in text for text in static)
    assert (tmp_path / "g4_static_first.log").read_text() == "log of run 2\n"
    assert "run again with xdut.xrange.* free" in capsys.readouterr().err


def test_static_run_needs_no_retry(monkeypatch, tmp_path):
    decks, run = fake_static(monkeypatch, tmp_path, [])
    run()
    assert [deck for deck, _ in decks] == ["g4_switched.sp", "g4_static.sp"]
    assert not (tmp_path / "g4_static_first.log").exists()


@pytest.mark.parametrize("failures", [
    ["ngspice failed on g4_static.sp: ['Error: unknown subckt: ota']"],
    [NO_OP, NO_OP],
])
def test_static_run_fails_on_other_errors_and_on_a_second_miss(monkeypatch, tmp_path, failures):
    _, run = fake_static(monkeypatch, tmp_path, failures)
    with pytest.raises(DataError):
        run()


def test_transient_runs_switched_without_the_static_paths(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(loopbench, "run_ngspice", lambda folder, deck: decks.append((tmp_path / deck).read_text()))
    lines = [".include /project/benches/fixture.inc", ".include /project/benches/static.inc",
             "iinject xdut.xota.a2 xdut.xota.a1 pwl(0 0 805n 0 806n {inject})"]
    parts = ("noise_g4: title", "header.spice", "netlist.spice", "", lines, [".control", "op", ".endc", ".end"])
    loopbench.transient_run(str(tmp_path), parts, "ratio", {"clocked": "1", "inject": "0.5u"}, 1600,
                            "v(outp) v(outn)")
    text = decks[0].splitlines()
    assert ".include /project/benches/fixture.inc" in text and "static.inc" not in decks[0]
    assert ".param clocked=1 inject=0.5u" in text
    assert "tran 0.2n 1600n 0 1n uic" in text and "wrdata ratio_transient.txt v(outp) v(outn)" in text
    assert "op" not in text


def test_transient_needs_its_vectors(tmp_path, monkeypatch, capsys, no_ngspice):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / name.lower()))
    monkeypatch.chdir(ROOT)
    assert loopbench.main(["benches/noise_g4.sp", "--variant", "reset:reset_phase=1",
                           "--transient", "ratio:clocked=1"]) != 0
    assert "--transient needs --save" in capsys.readouterr().err


HELD = (["*.mid", "xdut.xnoc.*"], [], ["xdut.xnoc.*"])
PARTS = ("title", "header.spice", "netlist.spice", "", [], [".control", "op", ".endc", ".end"])


def test_static_run_starts_with_the_generator_held(monkeypatch, tmp_path, capsys):
    decks, _ = fake_static(monkeypatch, tmp_path, [NO_OP, NO_OP])
    printed, op_error = loopbench.static_run(str(tmp_path), PARTS, "g4", {"range0": "1"}, 899, *HELD)
    assert op_error == 0
    static = [text for deck, text in decks if deck == "g4_static.sp"]
    assert len(static) == 3
    assert ".nodeset v(xdut.xnoc.clkb)=3.3" in static[0] and "xnoc.clkb" not in static[1] + static[2]
    assert ".nodeset v(xdut.xrange.master4)=3.3" in static[1] and "xdut.xrange.master4" not in static[2]
    assert all("xgate1.mid" not in text for text in static)
    assert (tmp_path / "g4_static_first.log").exists() and (tmp_path / "g4_static_second.log").exists()
    assert "run again with xdut.xnoc.* on their own nodesets" in capsys.readouterr().err


def test_static_run_fails_after_the_last_start(monkeypatch, tmp_path):
    fake_static(monkeypatch, tmp_path, [NO_OP, NO_OP, NO_OP])
    with pytest.raises(DataError):
        loopbench.static_run(str(tmp_path), PARTS, "g4", {"range0": "1"}, 899, *HELD)


def test_static_run_in_the_other_latch_state_starts_again(monkeypatch, tmp_path, capsys):
    decks, _ = fake_static(monkeypatch, tmp_path, [OTHER_LATCH])
    printed, op_error = loopbench.static_run(str(tmp_path), PARTS, "g4", {"range0": "1"}, 899, *HELD)
    assert printed["op_g1"] == 0 and op_error == 0
    assert len([deck for deck, _ in decks if deck == "g4_static.sp"]) == 2
    assert "settled in another logic state (xdut.g1 3.29 V against 0.00 V" in capsys.readouterr().err


def test_static_run_in_the_other_state_at_every_start_fails(monkeypatch, tmp_path):
    fake_static(monkeypatch, tmp_path, [OTHER_LATCH, NO_OP, SETTLED.replace("op_ph2 = 3.3", "op_ph2 = 0.2")])
    with pytest.raises(DataError, match="another logic state .xdut.ph2 0.20 V"):
        loopbench.static_run(str(tmp_path), PARTS, "g4", {"range0": "1"}, 899, *HELD)


def test_static_run_without_the_logic_figures_fails(monkeypatch, tmp_path):
    fake_static(monkeypatch, tmp_path, ["op_x = 1.5\nop_outp = 1.5\nop_outn = 1.5\nop_cmc = 0.8\n"])
    with pytest.raises(DataError, match="printed no op_g1, op_g8, op_ph1, op_ph2"):
        loopbench.static_run(str(tmp_path), PARTS, "g4", {"range0": "1"}, 899, *HELD)


def test_hold_must_be_a_free_pattern(tmp_path, monkeypatch, capsys, no_ngspice):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / name.lower()))
    monkeypatch.chdir(ROOT)
    assert loopbench.main(["benches/stab.sp", "--variant", "g4:range0=1", "--free", "*.mid",
                           "--hold", "xdut.xnoc.*"]) != 0
    assert "is not a --free pattern" in capsys.readouterr().err
