"""The signed-off netlist of wur: signoff's extraction with selft=0 on every npn13G2."""

import pytest

from levelwake import LevelwakeError
from levelwake.blocks.extracted import main, mark_hbts

EXTRACTED = """* wur, extracted by Magic
.subckt wur rf out br vdd vss
X2 p n rs vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=8u pre_layout=0
X209 cxr br e vss npn13g2 nx=1
X210 cxd bd e vss npn13g2 nx=1
X300 vss vss vss vss npn13g2 nx=1
C1 bd vss 1.5f
.ends wur
"""


def test_every_hbt_gets_selft_and_nothing_else_changes():
    text, marked = mark_hbts(EXTRACTED)
    print(text, flush=True)
    assert marked == 3
    before, after = EXTRACTED.splitlines(), text.splitlines()
    assert len(before) == len(after)
    for old, new in zip(before, after):
        assert new == (old + " selft=0" if "npn13g2" in old else old)


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("X209 cxr br e vss npn13g2 nx=1", "X209 cxr br e vss npn13g2 nx=1 selft=1"),
     "already sets selft"),
    (lambda text: text.replace("X210 cxd bd e vss npn13g2 nx=1", "X210 cxd bd e npn13g2 nx=1"), "does not read"),
    (lambda text: text.replace("npn13g2", "npn13g2x"), "no npn13g2"),
    (lambda text: text.replace(".subckt wur ", ".subckt other "), "no .subckt wur"),
    (lambda text: text.replace("* wur, extracted by Magic\n", ""), "no title"),
    (lambda text: "", "no title"),
])
def test_garbled_netlist_fails(change, words):
    with pytest.raises(LevelwakeError, match=words):
        mark_hbts(change(EXTRACTED))


def test_command_writes_the_netlist_and_keeps_the_title(tmp_path):
    source = tmp_path / "wur.spice"
    source.write_text(EXTRACTED)
    out = tmp_path / "out" / "wur_extracted.spice"
    assert main([str(source), "--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == "* wur, extracted by Magic"
    assert lines[1].startswith("* selft=0 added by")
    assert sum(line.endswith(" selft=0") for line in lines) == 3


def test_command_fails_on_a_missing_source(tmp_path, capsys):
    assert main([str(tmp_path / "none.spice"), "--out", str(tmp_path / "out.spice")]) == 1
    assert "missing" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
