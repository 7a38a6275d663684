import re

from support import ROOT


def netlist(path):
    text = path.read_text()
    return [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]


def test_split_core_differs_from_dac_core_only_in_its_supplies():
    core = netlist(ROOT / "spice" / "dac_core.spice")
    split = netlist(ROOT / "benches" / "include" / "dac_core_split.spice")
    joined = [[re.sub(r"^VDD_(BIAS|PROTECTION)$", "VDD", word) for word in line] for line in split]
    joined[0] = [word for word in joined[0] if word != "VDD"]
    core[0] = [word for word in core[0] if word != "VDD"]
    joined = [[word.replace("dac_core_split", "dac_core") for word in line] for line in joined]
    assert joined == core

    bias = next(line for line in split if line[0] == "xbias")
    protection = next(line for line in split if line[0] == "xprot")
    assert "VDD_BIAS" in bias and "VDD_PROTECTION" in protection
