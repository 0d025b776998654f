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

REG_CONTROL, REG_LEAD, REG_DECISIONS, REG_FINAL_SHIFT = 0, 1, 2, 3
CONTROL_IDLE = 2
REG_STATUS, REG_ERROR_WORDS, REG_SAR_CODES, REG_COUNTS = 11, 12, 14, 15

LANE_OUTPUTS = ("pdrstreq", "pdholdreq", "slip", "idle", "half", "dac", "trime", "trimo")
MAC_OUTPUTS = ("word", "word_valid", "calibrated", "reg_read_data")
BURST_WORDS = 4
DATA_WORDS = 2
TAIL_WORDS = 12
SHORT_PREAMBLE_BITS = 4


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


def slots_of(case):
    """Burst slots after the last calibration, each a dict of kind, swing, gap in words, rate and words kept."""
    if "slots" in case:
        return case["slots"]
    if case.get("bursts"):
        rate = case.get("rate", 10)
        return [{"swing": 400.0, "rate": rate}, {"swing": 80.0, "gap": case.get("burst_gap", 0), "rate": rate}]
    return []


def slot_bits(slot, stream):
    """Pad bits of one slot from its guard on, with the PRBS7 payload taken from stream onwards."""
    data = prbs7(stream + DATA_WORDS * WORD_BITS)[stream:]
    kind = slot.get("kind", "burst")
    if kind == "short":
        cut = len(PREAMBLE) - SHORT_PREAMBLE_BITS
        return [DARK] * (WORD_BITS + cut) + PREAMBLE[cut:] + data
    return [DARK] * WORD_BITS + PREAMBLE + data


# ---- one case ---------------------------------------------------------------------------------------

async def run_case(dut, parameters, case):
    offsets = model.Offsets(case["pad_mv"], case["even_mv"], case["odd_mv"])
    lane = LaneModel(parameters, offsets, seed=case["seed"], por_bit=case.get("por_bit", 0),
                     read_latency=case.get("read_latency"))
    writes = [(REG_CONTROL, case.get("half", 0) | (case.get("idle_enable", 0) << 1)),
              (REG_DECISIONS, case.get("decisions", 8)), (REG_FINAL_SHIFT, case.get("final_shift", 10)),
              (REG_LEAD, case.get("lead", 3))] + [tuple(write) for write in case.get("registers", [])]
    slots = slots_of(case)
    calibrations = 2 if "recalibrate" in case else 1
    record = {name: [] for name in LANE_OUTPUTS}
    found = {"name": case["name"], "words": [], "guard_cycles": [], "guard_bits": [], "strobe_cycles": [],
             "leads": [], "idle_leads": [], "calibration_ends": [], "slot_kinds": [slot.get("kind", "burst") for slot in slots]}

    # POR with WCLK parked high
    for name in ("burst_start", "cal_start", "reg_write", "reg_address", "reg_write_data", "de", "dodd"):
        getattr(dut, name).value = 0
    dut.wclk.value = 1
    dut.por.value = 1
    ui = parameters.ui_ps
    await Timer(int(4 * ui), "ps")
    dut.por.value = 0
    even, odd = lane.start()
    await Timer(int(WORD_BITS // 2 * ui), "ps")
    dut.wclk.value = 0
    await Timer(int((WORD_BITS // 2 - 1) * ui), "ps")

    # events on the word clock, each one edge's inputs
    anchors = {"start": len(writes) + 2}
    planned = [{"anchor": "start", "words": 0, "cal_start": 1}] + list(case.get("actions", []))
    if "recalibrate" in case:
        planned.append({"anchor": "calibrated", "words": case["recalibrate"], "cal_start": 1, "restart": True})
    strobes, placing, stream, bursts = {}, {}, 0, []
    last_cycle, calibrated_before = None, 0
    limit = case.get("cycles", 20000)
    for cycle in range(limit):
        dut.de.value = sum(bit << index for index, bit in enumerate(even))
        dut.dodd.value = sum(bit << index for index, bit in enumerate(odd))
        dut.reg_write.value = 0
        dut.cal_start.value = 0
        dut.burst_start.value = 0
        if cycle < len(writes):
            dut.reg_write.value = 1
            dut.reg_address.value, dut.reg_write_data.value = writes[cycle]
        for action in planned:
            if action["anchor"] in anchors and anchors[action["anchor"]] + action["words"] == cycle:
                if "write" in action:
                    dut.reg_write.value = 1
                    dut.reg_address.value, dut.reg_write_data.value = action["write"]
                if action.get("cal_start"):
                    dut.cal_start.value = 1
                    if action.get("restart"):
                        anchors["restart"] = cycle
                if action.get("strobe"):
                    dut.burst_start.value = 1
        if cycle in strobes:
            index = strobes[cycle]
            lead = await read_register(dut, REG_LEAD)
            dut.burst_start.value = 1
            found["strobe_cycles"].append(cycle)
            found["leads"].append(lead)
            if await read_register(dut, REG_CONTROL) & CONTROL_IDLE:
                found["idle_leads"].append(lead)
            anchors[f"strobe{index}"] = cycle
            if slots[index].get("kind", "burst") != "refused":
                placing[cycle + lead] = index
                found["guard_cycles"].append(cycle + lead)
        await Timer(int(ui), "ps")

        # edge
        dut.wclk.value = 1
        await Timer(1, "ps")
        outputs = Requests(**{name: number(getattr(dut, name), name) for name in LANE_OUTPUTS})
        for name in LANE_OUTPUTS:
            record[name].append(getattr(outputs, name))
        word = number(dut.word, "word")
        if number(dut.word_valid, "word_valid"):
            found["words"].append(word)
        calibrated = number(dut.calibrated, "calibrated")
        period, (even, odd) = lane.edge(outputs)

        # a burst on the model's grid, placed once its guard word's first bit is known
        if cycle + 1 in placing:
            guard = cycle + 1
            slot = slots[placing.pop(guard)]
            start = lane.edges[guard]
            shift = (case.get("grid_offset", 0) - start) % WORD_BITS
            if slot.get("kind", "burst") != "empty":
                lane.add_burst(start + shift, slot_bits(slot, stream), slot["swing"], slot.get("rate", 10))
            if slot.get("kind", "burst") == "burst":
                stream += WORD_BITS * slot.get("words", DATA_WORDS)
                if slot.get("rate", 10) == lane.rate(start):
                    bursts.append((start + shift, slot.get("words", DATA_WORDS)))
            found["guard_bits"].append(start + shift)

        # calibration ends, then the strobes
        if calibrated and not calibrated_before:
            found["calibration_ends"].append(cycle - 1)
            anchors.setdefault("calibrated", cycle)
            if len(found["calibration_ends"]) == calibrations:
                strobe = cycle + 4
                for index, slot in enumerate(slots):
                    strobe += slot.get("gap", 0) + (BURST_WORDS if index else 0)
                    strobes[strobe] = index
                last_cycle = (strobe + max(case.get("lead", 3), 4) + BURST_WORDS + TAIL_WORDS if slots
                              else cycle + 1)
        calibrated_before = calibrated
        if last_cycle is not None and cycle >= last_cycle:
            break

        ui = parameters.ui_ps * (2 if outputs.half else 1)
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
        "timeouts": counts >> 8, "calibration_end": found["calibration_ends"][0] if found["calibration_ends"] else None,
        "cycles": len(record["dac"]), "record": record, "edge_bits": lane.edges[:len(record["dac"])],
        "expected_words": expected_words(slots), "calibration_start": anchors["start"],
        "windows": [windows(lane, guard, words) for guard, words in bursts],
    })
    return found


def windows(lane, guard, words):
    """A burst's reset and hold windows in bits from the start of its preamble: the end of the last reset window
    ahead of the preamble, the start of the hold that follows it, the reset bits that fall on the preamble or data,
    and whether the hold lasts to the end of the data. Also the bits from the word clock edge at or before the
    preamble's start to it, once every SLIP has acted."""
    preamble = guard + WORD_BITS
    phase = preamble - max(edge for edge in lane.edges if edge <= preamble)
    end = preamble + WORD_BITS * (1 + words)
    before = [bit for bit in range(max(preamble - 2 * WORD_BITS, 0), preamble) if lane.reset[bit]]
    reset_end = before[-1] + 1 if before else None
    hold = None
    if reset_end is not None:
        hold = next((bit for bit in range(reset_end, end) if lane.hold[bit]), None)
    return {"reset_end_bits": None if reset_end is None else reset_end - preamble,
            "hold_bits": None if hold is None else hold - preamble,
            "reset_on_burst_bits": int(sum(lane.reset[preamble:end])),
            "held_to_end": hold is not None and bool(all(lane.hold[hold:end])), "phase": int(phase)}


def expected_words(slots):
    """Data words that the checker must see, in order, from every slot that delivers."""
    words, stream = [], 0
    for slot in slots:
        if slot.get("kind", "burst") != "burst":
            continue
        kept = slot.get("words", DATA_WORDS)
        bits = prbs7(stream + WORD_BITS * kept)[stream:]
        words += [sum(bit << index for index, bit in enumerate(bits[start:start + WORD_BITS]))
                  for start in range(0, len(bits), WORD_BITS)]
        stream += WORD_BITS * kept
    return words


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
