# ---------------------------------------------------------------------------
# test_hb_ctrl.py  cocotb bench of hb_ctrl around the lane model
# ---------------------------------------------------------------------------
import json
import os
import traceback

import cocotb
from cocotb.triggers import Timer

from hohen_burst import model
from hohen_burst.lanemodel import LaneModel, Requests
from hohen_burst.stimulus import DARK, PREAMBLE, WORD_BITS, prbs7

REG_CONTROL, REG_DECISIONS, REG_FINAL_SHIFT, REG_LEAD = 0, 2, 3, 1
REG_STATUS, REG_ERROR_WORDS, REG_SAR_CODES, REG_COUNTS = 11, 12, 14, 15

LANE_OUTPUTS = ("pdrstreq", "pdholdreq", "slip", "idle", "half", "dac", "trime", "trimo")
MAC_OUTPUTS = ("word", "word_valid", "calibrated", "reg_read_data")
SWINGS_MV = (400.0, 80.0)
TAIL_WORDS = 12


class BenchError(RuntimeError):
    pass


def number(signal, name):
    value = signal.value
    if not value.is_resolvable:
        raise BenchError(f"{name} is {value} after an edge")
    return int(value)


async def read_register(dut, address):
    dut.reg_address.value = address
    await Timer(1, "ps")
    return number(dut.reg_read_data, f"register {address}")


# ---- one case ---------------------------------------------------------------------------------------

async def run_case(dut, parameters, case):
    rate = case.get("rate", 10)
    ui = parameters.ui_ps * 10 / rate
    offsets = model.Offsets(case["pad_mv"], case["even_mv"], case["odd_mv"])
    lane = LaneModel(parameters, offsets, seed=case["seed"], por_bit=case.get("por_bit", 0), rate=rate)
    lead = case.get("lead", 3)
    writes = [(REG_CONTROL, (case.get("half", 0)) | (case.get("idle_enable", 0) << 1)),
              (REG_DECISIONS, case.get("decisions", 8)), (REG_FINAL_SHIFT, case.get("final_shift", 10)),
              (REG_LEAD, lead)]
    record = {name: [] for name in LANE_OUTPUTS}
    found = {"name": case["name"], "words": [], "guard_cycles": [], "guard_bits": []}

    # POR with WCLK parked high
    for name in ("burst_start", "cal_start", "reg_write", "reg_address", "reg_write_data", "de", "dodd"):
        getattr(dut, name).value = 0
    dut.wclk.value = 1
    dut.por.value = 1
    await Timer(int(4 * ui), "ps")
    dut.por.value = 0
    even, odd = lane.start()
    await Timer(int(WORD_BITS // 2 * ui), "ps")
    dut.wclk.value = 0
    await Timer(int((WORD_BITS // 2 - 1) * ui), "ps")

    strobes, guards, placed = [], [], set()
    calibration_end = None
    limit = case.get("cycles", 20000)
    last_cycle = None
    for cycle in range(limit):
        # inputs for this edge
        dut.de.value = sum(bit << index for index, bit in enumerate(even))
        dut.dodd.value = sum(bit << index for index, bit in enumerate(odd))
        dut.reg_write.value = 0
        dut.cal_start.value = 0
        dut.burst_start.value = 0
        if cycle < len(writes):
            dut.reg_write.value = 1
            dut.reg_address.value, dut.reg_write_data.value = writes[cycle]
        elif cycle == len(writes):
            dut.cal_start.value = 1
        if cycle in strobes:
            dut.burst_start.value = 1
        await Timer(int(ui), "ps")

        # edge
        dut.wclk.value = 1
        await Timer(1, "ps")
        outputs = Requests(**{name: number(getattr(dut, name), name) for name in LANE_OUTPUTS})
        for name in LANE_OUTPUTS:
            record[name].append(getattr(outputs, name))
        if number(dut.word_valid, "word_valid"):
            found["words"].append(number(dut.word, "word"))
        calibrated = number(dut.calibrated, "calibrated")
        period, (even, odd) = lane.edge(outputs)

        # bursts on the model's grid, placed once the guard word's first bit is known
        for guard in guards:
            if guard == cycle + 1 and guard not in placed:
                placed.add(guard)
                start = lane.edges[guard]
                shift = (case.get("grid_offset", 0) - start) % WORD_BITS
                burst = len(placed) - 1
                data = prbs7(64)[32 * burst:32 * burst + 32]
                lane.add_burst(start + shift, [DARK] * WORD_BITS + PREAMBLE + data, SWINGS_MV[burst])
                found["guard_bits"].append(start + shift)

        if calibrated and calibration_end is None:
            calibration_end = cycle - 1
            if case.get("bursts"):
                first = cycle + 4
                strobes = [first, first + 4 + case.get("burst_gap", 0)]
                guards = [strobe + lead for strobe in strobes]
                found["guard_cycles"] = guards
                last_cycle = guards[1] + TAIL_WORDS
            else:
                last_cycle = cycle + 1
        if last_cycle is not None and cycle >= last_cycle:
            break

        await Timer(int(period * ui / 2 - 1), "ps")
        dut.wclk.value = 0
        await Timer(int(period * ui / 2 - ui), "ps")
    else:
        raise BenchError(f"{case['name']}: not done within {limit} word clock cycles")

    # read-back
    status = await read_register(dut, REG_STATUS)
    codes = await read_register(dut, REG_SAR_CODES)
    counts = await read_register(dut, REG_COUNTS)
    found.update({
        "dac": record["dac"][-1], "trime": record["trime"][-1], "trimo": record["trimo"][-1],
        "dac_even": codes & 0xFF, "dac_odd": codes >> 8,
        "offset_flag": (status >> 2) & 1, "trim_saturated": (status >> 3) & 1, "locked": (status >> 4) & 1,
        "slip_found": (status >> 8) & 0xF,
        "checker_error_words": await read_register(dut, REG_ERROR_WORDS), "checked_words": counts & 0xFF,
        "timeouts": counts >> 8, "calibration_end": calibration_end, "cycles": len(record["dac"]),
        "record": record, "edge_bits": lane.edges[:len(record["dac"])],
        "strobe_cycles": strobes,
    })
    return found


# ---- tests ------------------------------------------------------------------------------------------

@cocotb.test()
async def test_cases(dut):
    job = json.loads(open(os.environ["HB_LOGIC_JOB"]).read())
    parameters = model.load_parameters(job["model"])
    results = []
    for case in job["cases"]:
        try:
            results.append(await run_case(dut, parameters, case))
        except Exception as error:
            results.append({"name": case["name"], "error": f"{error}", "trace": traceback.format_exc()})
        with open(job["result"], "w") as file:
            json.dump(results, file)


@cocotb.test()
async def test_reset(dut):
    job = json.loads(open(os.environ["HB_LOGIC_JOB"]).read())

    # WCLK parked high before POR, so no edge comes while POR holds
    for name in ("burst_start", "cal_start", "reg_write", "reg_address", "reg_write_data", "de", "dodd"):
        getattr(dut, name).value = 0
    dut.wclk.value = 1
    dut.por.value = 0
    await Timer(100, "ps")
    dut.por.value = 1
    await Timer(1000, "ps")

    unknown, seen = 0, {}
    for name in LANE_OUTPUTS + MAC_OUTPUTS[:3]:
        text = str(getattr(dut, name).value)
        seen[name] = text
        unknown += sum(character not in "01" for character in text)
    for address in range(16):
        dut.reg_address.value = address
        await Timer(10, "ps")
        text = str(dut.reg_read_data.value)
        seen[f"register {address}"] = text
        unknown += sum(character not in "01" for character in text)
    with open(job["reset_result"], "w") as file:
        json.dump({"unknown_bits": unknown, "outputs": seen}, file)
