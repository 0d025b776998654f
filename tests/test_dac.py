# ---------------------------------------------------------------------------
# test_dac.py  offset DAC steps at its major carries
# ---------------------------------------------------------------------------
import pytest

from hohen_burst import spice, testbench

# Both sides of every carry of the upper four bits, and the ends for the mean step
CARRIES = (7, 15, 31, 63, 127, 191, 223, 239, 247)
CODES = sorted({0, 255} | {code for carry in CARRIES for code in (carry, carry + 1)})
DNL_LIMIT = 0.5


def deck(setting):
    """The DAC testbench with its 256-code loop replaced by operating points at the carries only."""
    text = testbench.testbench("idac8").read_text()
    head = text[:text.index(".control")]
    lines = [head, ".control"]
    for code in CODES:
        for bit in range(8):
            lines.append(f"alter vd{bit} dc = {setting['vdd'] * ((code >> bit) & 1):.4f}")
        lines += ["op", f"let current_{code} = i(vnullp) - i(vnulln)", f"print current_{code}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def currents(tmp_path_factory):
    setting = testbench.setting("tt")
    log = testbench.run(deck(setting), setting, tmp_path_factory.mktemp("idac8"), "idac8_carries")
    found = spice.values(log)
    missing = [code for code in CODES if f"current_{code}" not in found]
    assert not missing, f"the run printed no current at codes {missing}"
    return {code: found[f"current_{code}"] for code in CODES}


@pytest.mark.parametrize("carry", CARRIES)
def test_step_at_each_major_carry_is_within_half_an_lsb(currents, carry):
    step = (currents[255] - currents[0]) / 255
    assert step != 0, "the DAC's outputs do not move with the code"
    dnl = (currents[carry + 1] - currents[carry]) / step - 1
    assert abs(dnl) <= DNL_LIMIT, f"DNL {dnl:+.2f} LSB from code {carry} to {carry + 1}"
