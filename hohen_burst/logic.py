# ---------------------------------------------------------------------------
# logic.py  hb_ctrl bench around the lane model, and its reset test
# ---------------------------------------------------------------------------
import argparse
import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

from . import model
from .lanemodel import dac_shifts, inverse_code, needed_codes, residual_lsb, trim_shifts
from .stimulus import WORD_BITS

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TB = ROOT / "tb"
MODEL_FILE = ROOT / "tests" / "cases" / "model_tt.json"
SOURCES = ("hb_pkg.sv", "hb_prbs7.sv", "hb_checker.sv", "hb_calibration.sv", "hb_sequencer.sv",
           "hb_word_former.sv", "hb_registers.sv", "hb_ctrl.sv")
TOPLEVEL = "hb_ctrl"
SAMPLES = 20
SAMPLE_SEED = 2718
LEAD_IDLE = 4
BURST_WORDS = 4

# Dark words after a burst in which all seven SLIP requests of the largest slip fit, the first one once the second
# data word has been read, the last one in the next guard word. A burst that comes before alignment
# needs one dark word after it, because its phase puts up to 15 of its bits into the next word.
SLIP_GAP_WORDS = 8

REG_DECISIONS, REG_FINAL_SHIFT = 2, 3
REG_GUARD_LIMIT, REG_RESET_LIMIT, REG_PREAMBLE_LIMIT, REG_DATA_LIMIT = 5, 6, 7, 8
CONTROL_HALF_IDLE = 3


class LogicError(RuntimeError):
    pass


# ---- cases ------------------------------------------------------------------------------------------

def cases(parameters, offsets):
    """Offsets and settings of every case. Offsets in mV, as model.Offsets gives them."""
    step, sigma, slicer = parameters.dac_step_mv, parameters.sigma_mv, parameters.slicer_sigma_mv
    draw = np.random.default_rng(SAMPLE_SEED)
    found = []
    for index in range(SAMPLES):
        pad, even, odd = draw.normal(0, sigma), draw.normal(0, slicer), draw.normal(0, slicer)
        found.append({"name": f"sample_{index:02d}", "pad_mv": pad, "even_mv": even, "odd_mv": odd})
    found += [
        {"name": "pad_plus_4sigma", "pad_mv": 4 * sigma, "even_mv": 0.0, "odd_mv": 0.0},
        {"name": "pad_minus_4sigma", "pad_mv": -4 * sigma, "even_mv": 0.0, "odd_mv": 0.0},
        {"name": "slicers_opposite_low_high", "pad_mv": 0.0, "even_mv": 50.0, "odd_mv": -50.0, "decisions": 64},
        {"name": "slicers_opposite_high_low", "pad_mv": 0.0, "even_mv": -48.0, "odd_mv": 48.0, "decisions": 64},
        {"name": "slicers_beyond_trims_60", "pad_mv": 0.0, "even_mv": 60.0, "odd_mv": -60.0, "decisions": 64},
        {"name": "slicers_beyond_trims_minus_60", "pad_mv": 0.0, "even_mv": -60.0, "odd_mv": 60.0,
         "decisions": 64},
        {"name": "dac_135", "pad_mv": -7 * step, "even_mv": 0.0, "odd_mv": 0.0},
        {"name": "dac_120", "pad_mv": 8 * step, "even_mv": 0.0, "odd_mv": 0.0},
        {"name": "dac_top_end", "pad_mv": -127.5 * step, "even_mv": 0.0, "odd_mv": 0.0, "decisions": 64},
        {"name": "dac_bottom_end", "pad_mv": 128.0 * step, "even_mv": 0.0, "odd_mv": 0.0, "decisions": 64},
        {"name": "beyond_top", "pad_mv": -176.0 * step, "even_mv": 0.0, "odd_mv": 0.0},
        {"name": "beyond_bottom", "pad_mv": 176.0 * step, "even_mv": 0.0, "odd_mv": 0.0},
    ]
    lane = {"pad_mv": offsets.pad_mv, "even_mv": offsets.even_mv, "odd_mv": offsets.odd_mv, "bursts": True}
    found += [
        {"name": "burst_10g", **lane, "idle_enable": 1},
        {"name": "burst_5g", **lane, "rate": 5, "half": 1, "idle_enable": 1},
        {"name": "burst_10g_por_late_8", **lane, "por_bit": 8, "burst_gap": 1},
        {"name": "burst_10g_por_late_14_idle", **lane, "por_bit": 14, "idle_enable": 1},
        {"name": "burst_10g_data_late_14_idle", **lane, "por_bit": 2, "idle_enable": 1, "burst_gap": 1},
    ]

    # every phase of the first burst against its guard word
    phased = {**lane, "idle_enable": 1, "burst_gap": SLIP_GAP_WORDS, "aligned_from": 1}
    found += [{"name": f"burst_10g_phase_{phase:02d}", **phased, "grid_offset": phase} for phase in range(WORD_BITS)]
    found += [{"name": f"burst_5g_phase_{phase:02d}", **phased, "rate": 5, "half": 1, "grid_offset": phase}
              for phase in (7, 8)]

    # starts, strobes and writes at awkward moments
    late = {"pad_mv": 2 * sigma, "even_mv": offsets.even_mv, "odd_mv": offsets.odd_mv, "bursts": True}
    found += [
        {"name": "recalibrate_from_idle", **late, "idle_enable": 1, "recalibrate": 8,
         "actions": [{"anchor": "restart", "words": 20, "strobe": 1}], "timeouts": 1},
        {"name": "cal_start_in_burst", **lane, "idle_enable": 1,
         "actions": [{"anchor": "strobe0", "words": 4, "cal_start": 1}]},
        {"name": "decisions_written_mid_sar", **late,
         "actions": [{"anchor": "start", "words": 2, "write": [REG_DECISIONS, 64]}]},
        {"name": "shift_written_in_refinement", **late,
         "actions": [{"anchor": "start", "words": 100, "write": [REG_FINAL_SHIFT, 3]}]},
        {"name": "lead_1_idle", **lane, "idle_enable": 1, "lead": 1},
        {"name": "half_written_mid_burst", **lane, "idle_enable": 1,
         "slots": [{"swing": 400.0}, {"swing": 80.0}, {"swing": 80.0, "gap": 8, "rate": 5}],
         "actions": [{"anchor": "strobe1", "words": 4, "write": [0, CONTROL_HALF_IDLE]}]},
        {"name": "half_written_in_idle", **lane, "idle_enable": 1, "lead": 4,
         "slots": [{"swing": 400.0}, {"swing": 80.0, "gap": 12, "rate": 5}],
         "actions": [{"anchor": "strobe0", "words": 12, "write": [0, CONTROL_HALF_IDLE]}]},
        {"name": "half_in_idle_then_awake", **lane, "idle_enable": 1,
         "slots": [{"swing": 400.0}, {"swing": 80.0, "gap": 16, "rate": 5}],
         "actions": [{"anchor": "strobe0", "words": 12, "write": [0, CONTROL_HALF_IDLE]},
                     {"anchor": "strobe0", "words": 15, "write": [0, 1]}]},
        {"name": "half_written_awake", **lane,
         "slots": [{"swing": 400.0}, {"swing": 80.0, "gap": 12, "rate": 5}],
         "actions": [{"anchor": "strobe0", "words": 12, "write": [0, 1]}]},
    ]

    # time-outs
    three = [{"swing": 400.0}, {"swing": 80.0}, {"swing": 80.0}]
    found += [
        {"name": "empty_slot", **lane, "idle_enable": 1, "timeouts": 1,
         "slots": [three[0], {**three[1], "kind": "empty"}, three[2]]},
        {"name": "preamble_cut_short", **lane, "idle_enable": 1, "timeouts": 1,
         "slots": [three[0], {**three[1], "kind": "short"}, three[2]]},
        {"name": "guard_limit_1", **lane, "registers": [[REG_GUARD_LIMIT, 1]], "timeouts": 2,
         "slots": [{"swing": 400.0, "kind": "refused"}, {"swing": 80.0, "kind": "refused"}]},
        {"name": "data_limit_1", **lane, "registers": [[REG_DATA_LIMIT, 1]], "timeouts": 2,
         "slots": [{"swing": 400.0, "words": 1}, {"swing": 80.0, "words": 1}]},
        {"name": "reset_and_preamble_limits_1", **lane, "idle_enable": 1,
         "registers": [[REG_RESET_LIMIT, 1], [REG_PREAMBLE_LIMIT, 1]]},
        {"name": "limits_255", **lane, "idle_enable": 1,
         "registers": [[address, 255] for address in (REG_GUARD_LIMIT, REG_RESET_LIMIT, REG_PREAMBLE_LIMIT,
                                                      REG_DATA_LIMIT)]},
    ]
    for index, case in enumerate(found):
        case["seed"] = 100 + index
    return found


def trims_needed(parameters, case, dac):
    """The continuous trim code that each slicer needs with the DAC at the given code."""
    chain = dac_shifts(parameters)[dac]
    return [inverse_code(trim_shifts(parameters, slicer), -(parameters.gain * (case["pad_mv"] + chain) + own))
            for own, slicer in ((case["even_mv"], "even"), (case["odd_mv"], "odd"))]


def expected_flags(parameters, case):
    """offset_flag and trim_saturated that the case must end with, None where either is right.

    The DAC goes to the mean of both slicers' codes, clamped to its range. Under the model's noise each search
    ends within a code of its ideal one, and a trim within a code of its end may be decided saturated or not. So
    a trim saturates for certain when every DAC code next to the rounded mean leaves a slicer needing a trim
    more than a code beyond 0 to 31, and never when every one leaves both within 0 to 31. The offset is flagged
    only when the DAC is clamped as well.
    """
    mean = sum(needed_codes(parameters, model.Offsets(case["pad_mv"], case["even_mv"], case["odd_mv"]))) / 2
    dac = min(max(round(mean), 0), 255)
    nearby = [trims_needed(parameters, case, code) for code in range(max(dac - 1, 0), min(dac + 1, 255) + 1)]
    if all(any(not -1 <= trim <= 32 for trim in trims) for trims in nearby):
        saturated = 1
    elif all(all(0 <= trim <= 31 for trim in trims) for trims in nearby):
        saturated = 0
    else:
        saturated = None
    clamped = not -0.5 <= mean <= 255.5
    flag = None if saturated is None and clamped else int(bool(saturated) and clamped)
    return flag, saturated


def within_full_scale(parameters, case):
    """True when the DAC at the rounded mean of both slicers' ideal codes, clamped to its range, leaves each slicer a
    trim within its range to half a step, on the measured transfers where the parameters hold them."""
    offsets = model.Offsets(case["pad_mv"], case["even_mv"], case["odd_mv"])
    dac = min(max(round(sum(needed_codes(parameters, offsets)) / 2), 0), 255)
    chain = dac_shifts(parameters)[dac]
    for own, slicer in ((case["even_mv"], "even"), (case["odd_mv"], "odd")):
        left = parameters.gain * (case["pad_mv"] + chain) + own
        trim = inverse_code(trim_shifts(parameters, slicer), -left)
        if not -0.5 <= trim <= 31.5:
            return False
    return True


# ---- simulation -------------------------------------------------------------------------------------

def runner_for(folder, rtl=RTL):
    folder, rtl = Path(folder).resolve(), Path(rtl).resolve()
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise LogicError(f"cocotb is not installed in this environment ({error})") from None
    missing = [name for name in SOURCES if not (Path(rtl) / name).is_file()]
    if missing:
        raise LogicError(f"RTL not found: {', '.join(missing)}")
    for path in (str(ROOT), str(TB)):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner = get_runner("icarus")
    log = Path(folder) / "build.log"
    try:
        runner.build(sources=[Path(rtl) / name for name in SOURCES], hdl_toplevel=TOPLEVEL, build_args=["-g2012"],
                     timescale=("1ps", "1ps"), build_dir=Path(folder) / "sim_build", always=True, log_file=log)
    except Exception as error:
        raise LogicError(f"the RTL did not build ({error}); see {log}") from None
    return runner


def simulate(runner, folder, testcase, job):
    from cocotb_tools.runner import get_results

    folder = Path(folder).resolve()
    job_file = folder / f"{testcase}.json"
    job_file.write_text(json.dumps(job))
    log = folder / f"{testcase}.log"
    try:
        xml = runner.test(hdl_toplevel=TOPLEVEL, test_module="test_hb_ctrl", testcase=testcase,
                          build_dir=folder / "sim_build", test_dir=folder, extra_env={"HB_LOGIC_JOB": str(job_file)},
                          results_xml=str(folder / f"{testcase}.xml"), log_file=log, seed=1)
        total, failed = get_results(xml)
    except Exception as error:
        raise LogicError(f"{testcase}: the simulation did not run ({error}); see {log}") from None
    if total != 1 or failed:
        raise LogicError(f"{testcase}: the cocotb test failed; see {log}")


def reset_test(folder, rtl=RTL):
    """Output bits still X or Z while POR is asserted with WCLK parked high."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = runner_for(folder, rtl)
    result = folder / "reset_result.json"
    result.unlink(missing_ok=True)
    simulate(runner, folder, "test_reset", {"reset_result": str(result.resolve())})
    if not result.is_file():
        raise LogicError("the reset test wrote no result")
    return json.loads(result.read_text())


def run_cases(parameters_file, chosen, folder, rtl=RTL):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = runner_for(folder, rtl)
    result = folder / "cases_result.json"
    result.unlink(missing_ok=True)
    simulate(runner, folder, "test_cases", {"model": str(Path(parameters_file).resolve()), "cases": chosen,
                                            "result": str(result.resolve())})
    if not result.is_file():
        raise LogicError("the case run wrote no result")
    found = json.loads(result.read_text())
    if len(found) != len(chosen):
        raise LogicError(f"the case run gave {len(found)} results for {len(chosen)} cases")
    return found


# ---- figures ----------------------------------------------------------------------------------------

def expected_words(burst):
    """The two PRBS7 data words of one whole burst in a run of whole bursts."""
    from .stimulus import prbs7

    bits = prbs7(64)[32 * burst:32 * burst + 32]
    return [sum(bit << index for index, bit in enumerate(bits[start:start + 16])) for start in (0, 16)]


def word_errors(result):
    """Data words that were missing, wrong or extra, against the RTL checker's own count."""
    expected = result.get("expected_words", expected_words(0) + expected_words(1))
    received = result["words"]
    errors = sum(1 for index, word in enumerate(expected) if index >= len(received) or received[index] != word)
    errors += max(len(received) - len(expected), 0)
    checker = result["checker_error_words"] + max(len(expected) - result["checked_words"], 0)
    return max(errors, checker)


def idle_timing(result):
    """For each strobe taken while IDLE was high: words from the strobe to the edge that registers IDLE low, from
    there to the guard, and to the extra reset window if there is one."""
    idle, resets = result["record"]["idle"], result["record"]["pdrstreq"]
    found = []
    for strobe, guard in zip(result["strobe_cycles"], result["guard_cycles"]):
        if strobe < 1 or not idle[strobe - 1]:
            continue
        fall = next((cycle for cycle in range(strobe, len(idle)) if not idle[cycle]), None)
        if fall is None:
            continue
        window = guard - 2 if guard - 2 > fall and resets[guard - 2] else None
        found.append({"to_idle": fall - strobe, "to_guard": guard - fall,
                      "to_window": None if window is None else window - fall})
    return found


def half_errors(result):
    """HALF changes that came during a burst or were not followed by a reset window that the lane can act on: at
    once while awake, or after a whole wake word while asleep."""
    record, errors = result["record"], []
    half, idle, resets = record["half"], record["idle"], record["pdrstreq"]
    bursts = list(zip(result["strobe_cycles"], result["guard_cycles"]))
    for edge in range(1, len(half)):
        if half[edge] == half[edge - 1]:
            continue
        if any(strobe <= edge <= guard + BURST_WORDS for strobe, guard in bursts):
            errors.append(f"HALF changed at edge {edge} during a burst")
        elif not idle[edge - 1]:
            if not any(resets[edge:edge + 2]):
                errors.append(f"no reset window after HALF changed at edge {edge}")
        else:
            guard = next((guard for _, guard in bursts if guard > edge), len(half))
            fall = next((cycle for cycle in range(edge, guard) if not idle[cycle]), None)
            window = None if fall is None else next((cycle for cycle in range(fall, guard - 1) if resets[cycle]), None)
            if fall is not None and (window is None or window - fall < 2):
                errors.append(f"no reset window a word after the wake that followed HALF at edge {edge}")
    return errors


# A burst's hold must start after the first bit of its own preamble and at most a bit after its end, and once
# the word clock is aligned within the bit that SLIP can't move, within a bit of the preamble's end.
HOLD_BITS = (1, WORD_BITS + 1)
ALIGNED_HOLD_BITS = (WORD_BITS - 1, WORD_BITS + 1)
ALIGNED_PHASES = (0, 1)


def window_errors(case, result):
    """Bursts whose reset window is missing ahead of the preamble or falls on the burst, whose hold starts outside
    its own preamble or ends before its data, or that come unaligned where the case needs them aligned."""
    errors = 0
    for index, window in enumerate(result.get("windows", [])):
        hold = window["hold_bits"]
        aligned = window["phase"] in ALIGNED_PHASES
        span = ALIGNED_HOLD_BITS if aligned else HOLD_BITS
        errors += int(window["reset_end_bits"] is None or window["reset_on_burst_bits"] > 0 or hold is None
                      or not span[0] <= hold <= span[1] or not window["held_to_end"]
                      or (index >= case.get("aligned_from", len(result["windows"])) and not aligned))
    return errors


def shortest_calibration(case):
    """Fewest words from the start to the dark hold request that the start's settings allow: 21 SAR steps of three
    discarded words and decisions / 8 counted words, then two refinement steps of three discarded words and
    2 ** (final_shift - 3) counted words."""
    step = max(case.get("decisions", 8) >> 3, 1)
    final = 2 ** (max(case.get("final_shift", 10), 3) - 3)
    return 21 * (3 + step) + 2 * (3 + final)


def sequence_errors(case, result):
    """Time-out count, number of calibrations, the held lead and HALF's windows against what the case must give."""
    errors = half_errors(result)
    if result["timeouts"] != case.get("timeouts", 0):
        errors.append(f"{result['timeouts']} time-outs for {case.get('timeouts', 0)}")
    calibrations = 2 if "recalibrate" in case else 1
    if len(result["calibration_ends"]) != calibrations:
        errors.append(f"{len(result['calibration_ends'])} calibrations for {calibrations}")
    elif result["calibration_ends"][0] - result["calibration_start"] < shortest_calibration(case):
        errors.append(f"calibration of {result['calibration_ends'][0] - result['calibration_start']} words, "
                      f"under the {shortest_calibration(case)} that its settings need")
    # the lead is held only while idle is enabled, which a case may change between strobes
    if any(lead < LEAD_IDLE for lead in result["idle_leads"]):
        errors.append(f"lead {min(result['idle_leads'])} with idle enabled")
    return errors


def figures(parameters, chosen, results):
    lines, residual, flag_errors, saturated_errors, words, sequence, timeouts = [], 0.0, 0, 0, 0, 0, 0
    misplaced = 0
    timing = []
    failed = [result for result in results if "error" in result]
    for case, result in zip(chosen, results):
        if "error" in result:
            lines.append(f"{case['name']:30s} FAILED TO RUN: {result['error']}")
            continue
        offsets = model.Offsets(case["pad_mv"], case["even_mv"], case["odd_mv"])
        flag, saturated = expected_flags(parameters, case)
        left = max(residual_lsb(parameters, offsets, result["dac"], result["trime"], "even"),
                   residual_lsb(parameters, offsets, result["dac"], result["trimo"], "odd"))
        if not (saturated or (saturated is None and result["trim_saturated"])):
            residual = max(residual, left)
        wrong_flag = int(flag is not None and result["offset_flag"] != flag)
        wrong_saturated = int(saturated is not None and result["trim_saturated"] != saturated)
        flag_errors += wrong_flag
        saturated_errors += wrong_saturated
        text = (f"{case['name']:30s} pad {case['pad_mv']:7.2f} mV  even {case['even_mv']:6.1f}  odd {case['odd_mv']:6.1f}"
                f"  dac {result['dac_even']:3d}/{result['dac_odd']:3d}->{result['dac']:3d}"
                f"  trims {result['trime']:2d} {result['trimo']:2d}  flag {result['offset_flag']}"
                f"  sat {result['trim_saturated']}  residual {left:5.2f} LSB"
                f"  {'at the edge' if saturated is None else 'beyond' if saturated else 'within'}{'  FLAG WRONG' if wrong_flag else ''}"
                f"{'  SATURATION WRONG' if wrong_saturated else ''}  {result['cycles']} words")
        if result.get("strobe_cycles"):
            errors = word_errors(result)
            words += errors
            idle = idle_timing(result)
            timing += idle
            awake = ", ".join(f"idle falls {entry['to_idle']} after the strobe, {entry['to_guard']} before the guard"
                              + ("" if entry["to_window"] is None else f", window {entry['to_window']} after it")
                              for entry in idle) or "awake"
            wrong_windows = window_errors(case, result)
            misplaced += wrong_windows
            held = "/".join(f"{window['phase']}:{window['reset_end_bits']}:{window['hold_bits']}"
                            for window in result["windows"])
            text += (f"  slip {result['slip_found']}  lead {'/'.join(str(lead) for lead in result['leads'])}"
                     f"  {awake}  word errors {errors} of {len(result['expected_words'])}"
                     f"  phase:reset end:hold {held or 'none'}{'  WINDOWS WRONG' if wrong_windows else ''}")
        wrong = sequence_errors(case, result)
        sequence += int(bool(wrong))
        timeouts += result["timeouts"]
        text += f"  timeouts {result['timeouts']}" + (f"  SEQUENCE WRONG: {'; '.join(wrong)}" if wrong else "")
        lines.append(text)
    found = {"cal_residual_lsb": residual, "word_errors": words, "flag_errors": flag_errors + saturated_errors,
             "offset_flag_errors": flag_errors, "trim_saturated_errors": saturated_errors,
             "sequence_errors": sequence, "timeouts_counted": timeouts, "window_errors": misplaced,
             "strobe_to_idle_words": max((entry["to_idle"] for entry in timing), default=None),
             "idle_to_guard_words": min((entry["to_guard"] for entry in timing), default=None),
             "idle_to_window_words": min((entry["to_window"] for entry in timing if entry["to_window"] is not None),
                                         default=None)}
    return lines, found, failed


# ---- the lane bench's call --------------------------------------------------------------------------

def lane_record(parameters, offsets, folder, por_late_bits=8, rate=10, idle_enable=False, seed=1, burst_gap=0):
    """hb_ctrl on the lane model over the transistor lane's timeline, as a JSON-able dict.

    POR is released por_late_bits off the model's 16-bit grid. hb_ctrl calibrates at dark, holds the dark reference
    for one word, and takes two bursts of 400 then 80 mVpp, each strobed 3 words ahead of its guard, with burst_gap
    dark words between the first burst's last data word and the second guard. The run ends some words after the second
    burst.

    Returned keys:
      dac, trime, trimo, dac_even, dac_odd, offset_flag, trim_saturated: the final codes and flags.
      cycles: for every WCLK rising edge from the first after POR (index 0), the lane-side outputs registered at that
          edge (pdrstreq, pdholdreq, slip, idle, half, dac, trime, trimo), each a list.
      edge_bits: the model bit at which each of those edges comes, on the same grid as guard_bits.
      calibration_end: the edge that registers the dark hold request. The edge before it registers the final codes
          with the last reset request, so a replay from calibration_end - 1 starts with the detectors in reset.
      guard_cycles: the edge at which each burst's guard word starts on hb_ctrl's own count.
      guard_bits: the model bit at which each burst's guard is placed on the pad.
      slip_found: the word former's slip in bits. word_errors: errored data words of both bursts on the model.
    idle_enable leaves IDLE low all run when False (the lane bench runs awake).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parameters_file = folder / "lane_model.json"
    model.save_parameters(parameters, parameters_file, offsets)
    case = {"name": "lane", "pad_mv": offsets.pad_mv, "even_mv": offsets.even_mv, "odd_mv": offsets.odd_mv,
            "bursts": True, "por_bit": por_late_bits, "rate": rate, "half": int(rate == 5),
            "idle_enable": int(idle_enable), "seed": seed, "burst_gap": burst_gap}
    result = run_cases(parameters_file, [case], folder)[0]
    if "error" in result:
        raise LogicError(f"lane record: {result['error']}")
    keys = ("dac", "trime", "trimo", "dac_even", "dac_odd", "offset_flag", "trim_saturated", "calibration_end",
            "guard_cycles", "guard_bits", "slip_found")
    record = {key: result[key] for key in keys}
    record["cycles"] = result["record"]
    record["edge_bits"] = result["edge_bits"]
    record["word_errors"] = word_errors(result)
    return record


# ---- main -------------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hohen_burst.logic")
    parser.add_argument("--model", default=str(MODEL_FILE), help="model parameter file with offsets")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--rtl", default=str(RTL))
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.folder or ROOT / "build" / "logic")

    try:
        parameters = model.load_parameters(arguments.model)
        offsets = model.load_offsets(arguments.model)
        chosen = cases(parameters, offsets)
        results = run_cases(Path(arguments.model).resolve(), chosen, folder / "cases", arguments.rtl)
        reset = reset_test(folder / "reset", arguments.rtl)
    except (model.ModelError, LogicError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    lines, found, failed = figures(parameters, chosen, results)
    for line in lines:
        print(line)
    print(f"reset test: {reset['unknown_bits']} output bits unknown with POR asserted and WCLK parked high")
    print(f"cal_residual_lsb = {found['cal_residual_lsb']:.3f}")
    for name in ("word_errors", "flag_errors", "offset_flag_errors", "trim_saturated_errors", "sequence_errors",
                 "window_errors", "timeouts_counted", "strobe_to_idle_words", "idle_to_guard_words", "idle_to_window_words"):
        print(f"{name} = {found[name]}")
    print(f"reset_unknown_bits = {reset['unknown_bits']}")
    unmeasured = [name for name, value in found.items() if value is None]
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    if failed:
        print(f"logic: {len(failed)} cases did not run", file=sys.stderr)
        return 1
    if unmeasured:
        print(f"logic: no case gave {', '.join(unmeasured)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
