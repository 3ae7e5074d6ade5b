# ----------------------------------------------------------------------------
# test_logic_block.py   dac6_logic structure table, schematic and decoder
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from benches.logic import codes as logic_codes
from kutsize.place import logic_block

ROOT = Path(__file__).resolve().parents[1]


def evaluate(found, inputs):
    """Logic levels of every net, the flip-flops transparent, from the block's inputs."""
    levels = dict(inputs)
    functions = {"dac6_rx": lambda a: a, "dac6_buf": lambda a: a, "dac6_inv": lambda a: 1 - a,
                 "dac6_nand2": lambda a, b: 1 - (a & b), "dac6_nor2": lambda a, b: 1 - (a | b)}
    pending = [instance for instance in found if instance.cell in functions]
    while pending:
        for instance in list(pending):
            ins = [instance.net(port) for port in ("A", "B") if port in dict(instance.nets)]
            if all(net in levels for net in ins):
                levels[instance.net("Y")] = functions[instance.cell](*(levels[net] for net in ins))
                pending.remove(instance)
                break
        else:
            raise AssertionError(f"nets {[i.name for i in pending]} never settle")
    return levels


def test_table_reads_and_types_out():
    found = logic_block.instances()
    assert len(found) == 56
    text = logic_block.schematic(found)
    assert f".subckt dac6_logic {' '.join(logic_block.PORTS)}" in text
    assert sum(line.startswith("X") for line in text.splitlines()) == 56
    assert [len(row) for row in logic_block.rows(found)] == [10, 10, 28, 8]


def test_decoder_gives_every_code_its_cells():
    found = logic_block.instances()
    flops = {instance.net("D"): int(instance.name[2:]) for instance in found if instance.cell == "dac6_dff"}
    for code in range(64):
        inputs = {f"D{bit}": (code >> bit) & 1 for bit in range(6)}
        inputs.update(CLK=0, PD=0, DVDD=1)
        levels = evaluate(found, inputs)
        cells = [levels[net] for net, _ in sorted(flops.items(), key=lambda item: item[1])]
        assert cells == logic_codes.thermometer(code), code


def test_thermometer_switches_c3_first_and_c9_last():
    assert logic_codes.thermometer(0b001000) == [0, 0, 0, 1, 0, 0, 0, 0, 0, 0]
    assert logic_codes.thermometer(0b111000) == [0, 0, 0, 1, 1, 1, 1, 1, 1, 1]
    assert logic_codes.thermometer(0b000101) == [1, 0, 1, 0, 0, 0, 0, 0, 0, 0]


def test_the_binary_paths_carry_a_second_buffer():
    found = logic_block.instances()
    drivers = {instance.net("Y"): instance for instance in found if instance.cell != "dac6_dff"
               and "Y" in dict(instance.nets)}
    stages = {"dac6_rx": 0, "dac6_buf": 2, "dac6_inv": 1, "dac6_nand2": 1, "dac6_nor2": 1}

    def depth(net):
        if net not in drivers:
            return 0
        instance = drivers[net]
        ins = [instance.net(port) for port in ("A", "B") if port in dict(instance.nets)]
        return stages[instance.cell] + max(depth(n) for n in ins)

    assert [depth(f"t{k}") for k in range(10)] == [6, 6, 6] + [4] * 7


@pytest.mark.parametrize("change, says", [
    (("XH0", "dac6_buf", 2, "A=rx0 Y=d0"), "one net to SPICE"),
    (("XH0", "dac6_buf", 2, "A=rx0 Y=h1"), "driven by"),
    (("XH0", "dac6_buf", 2, "A=rx9 Y=g0"), "no driver"),
    (("XH0", "dac6_nokit", 2, "A=rx0 Y=g0"), "no cell"),
    (("XH0", "dac6_buf", 2, "A=rx0"), "ports"),
    (("XH0", "dac6_buf", 7, "A=rx0 Y=g0"), "row 7"),
])
def test_a_broken_table_is_refused(change, says):
    table = [change if row[0] == change[0] else row for row in logic_block.TABLE]
    with pytest.raises(logic_block.TableError, match=says):
        logic_block.instances(tuple(table))


def test_an_unused_input_is_refused():
    table = [row for row in logic_block.TABLE if row[0] != "XRP"]
    table = [("XPD", "dac6_buf", 2, "A=rx0 Y=pdh") if row[0] == "XPD" else row for row in table]
    with pytest.raises(logic_block.TableError, match="input PD drives nothing"):
        logic_block.instances(tuple(table))
