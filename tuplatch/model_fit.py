"""Tables, fit and comparison of the read path's real-number model."""

import math
import re
from dataclasses import dataclass

# every key of a model parameter file, in the order written; the model reads the same list
PARAM_KEYS = (
    "vdd_v",
    "t_wl_ns",
    "t_se_ns",
    "i_cell_ua",
    "c_bl_ff",
    "v_os_mv",
    "lsb_pos_mv",
    "lsb_neg_mv",
    "t0_one_ns",
    "tau_one_ns",
    "t0_code_one_ns",
    "t0_zero_ns",
    "tau_zero_ns",
    "t0_code_zero_ns",
    "v_swing_mv",
    "v_floor_mv",
)

# smallest |V_eff| in the logarithm; far below any input a bench applies, so it only keeps ln() finite
V_FLOOR_MV = 0.01

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CASE_LINE = re.compile(
    rf"^case code=(?P<code>{NUMBER}) data=(?P<data>{NUMBER}) group=(?P<group>{NUMBER}) "
    rf"v_in_mv=(?P<v_in_mv>{NUMBER}) margin_mv=(?P<margin_mv>{NUMBER}) delay_ns=(?P<delay_ns>{NUMBER})\s*$"
)
TRIP_LINE = re.compile(rf"^trip code=(?P<code>{NUMBER}) trip_mv=(?P<trip_mv>{NUMBER})\s*$")
MODEL_LINE = re.compile(
    rf"^case code=(?P<code>{NUMBER}) v_in_mv=(?P<v_in_mv>{NUMBER}) decision=(?P<decision>[01]) "
    rf"delay_ns=(?P<delay_ns>{NUMBER})\s*$"
)
FIGURE_LINE = re.compile(rf"^(?P<name>[a-z][a-z0-9_]*) = (?P<value>{NUMBER})\s*$")


@dataclass(frozen=True)
class Case:
    code: int
    data: int
    group: int
    v_in_mv: float
    delay_ns: float


def _integer(text, what):
    value = float(text)
    if value != int(value):
        raise ValueError(f"{what} is not an integer: {text}")
    return int(value)


def parse_transistor_log(text):
    """Cases, trip points (mV by code) and named figures of a characterisation run's log."""
    cases = []
    trips = {}
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("case "):
            match = CASE_LINE.match(line)
            if not match:
                raise ValueError(f"garbled case line: {line}")
            data = _integer(match["data"], "data")
            if data not in (0, 1):
                raise ValueError(f"data is not 0 or 1: {line}")
            cases.append(Case(_integer(match["code"], "code"), data, _integer(match["group"], "group"),
                              float(match["v_in_mv"]), float(match["delay_ns"])))
        elif line.startswith("trip "):
            match = TRIP_LINE.match(line)
            if not match:
                raise ValueError(f"garbled trip line: {line}")
            code = _integer(match["code"], "code")
            if code in trips:
                raise ValueError(f"trip point of code {code} given twice")
            trips[code] = float(match["trip_mv"])
        else:
            match = FIGURE_LINE.match(line)
            if match:
                figures[match["name"]] = float(match["value"])
    if not cases:
        raise ValueError("no case lines in the characterisation log")
    return cases, trips, figures


def parse_model_output(text):
    """Cases of the model bench: (code, v_in_mv, decision, delay_ns), in the order run."""
    cases = []
    count = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("case "):
            match = MODEL_LINE.match(line)
            if not match:
                raise ValueError(f"garbled model case line: {line}")
            cases.append((_integer(match["code"], "code"), float(match["v_in_mv"]), int(match["decision"]),
                          float(match["delay_ns"])))
        elif line.startswith("cases = "):
            if count is not None:
                raise ValueError("case count given twice")
            count = _integer(line.split("=", 1)[1].strip(), "case count")
    if count is None:
        raise ValueError("the model bench printed no case count")
    if count != len(cases):
        raise ValueError(f"the model bench counted {count} cases and printed {len(cases)}")
    return cases


def _solve(rows, values):
    """Least squares by the normal equations, Gaussian elimination with pivoting."""
    size = len(rows[0])
    matrix = [[sum(r[i] * r[j] for r in rows) for j in range(size)] for i in range(size)]
    vector = [sum(r[i] * v for r, v in zip(rows, values)) for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda i: abs(matrix[i][column]))
        if abs(matrix[pivot][column]) < 1e-12:
            raise ValueError("the fit is singular: the cases do not separate its terms")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        vector[column], vector[pivot] = vector[pivot], vector[column]
        for i in range(size):
            if i != column:
                factor = matrix[i][column] / matrix[column][column]
                matrix[i] = [a - factor * b for a, b in zip(matrix[i], matrix[column])]
                vector[i] -= factor * vector[column]
    return [vector[i] / matrix[i][i] for i in range(size)]


def trim_steps(trips):
    """Offset (trip point at TRIM 0) and the trip shift per unit code of each side, from the largest codes."""
    if 0 not in trips:
        raise ValueError("no trip point at TRIM 0")
    positive = [c for c in trips if c > 0]
    negative = [c for c in trips if c < 0]
    if not positive or not negative:
        raise ValueError("trip points of both signs of the code are needed")
    top = max(positive)
    bottom = min(negative)
    lsb_pos = (trips[top] - trips[0]) / top
    lsb_neg = (trips[0] - trips[bottom]) / -bottom
    if lsb_pos <= 0 or lsb_neg <= 0:
        raise ValueError(f"the trim does not move the trip point outward: {lsb_pos:.3f}, {lsb_neg:.3f} mV")
    return trips[0], lsb_pos, lsb_neg


def fit_delays(cases, trips, v_swing_mv):
    """t0, tau and the per-code term of each decision from the cases of group 0.

    delay = t0 + t0_code * |code| + tau * ln(v_swing / |V_eff|), with V_eff = V_in - trip(code).
    """
    fitted = {}
    for data, name in ((1, "one"), (0, "zero")):
        rows = []
        values = []
        for case in cases:
            if case.group != 0 or case.data != data:
                continue
            if case.delay_ns <= 0:
                raise ValueError(f"a fit case was read wrong: {case}")
            if case.code not in trips:
                raise ValueError(f"no trip point for code {case.code}")
            v_eff = case.v_in_mv - trips[case.code]
            if (v_eff > 0) != (data == 1):
                raise ValueError(f"a case of {data} lies on the wrong side of its trip point: {case}")
            rows.append([1.0, abs(case.code), math.log(v_swing_mv / max(abs(v_eff), V_FLOOR_MV))])
            values.append(case.delay_ns)
        splits = {round(r[2], 6) for r in rows}
        codes = {r[1] for r in rows}
        if len(rows) < 4 or len(splits) < 2 or len(codes) < 2:
            raise ValueError(f"too few fit cases of decision {data}: {len(rows)}")
        t0, t0_code, tau = _solve(rows, values)
        fitted[f"t0_{name}_ns"] = t0
        fitted[f"t0_code_{name}_ns"] = t0_code
        fitted[f"tau_{name}_ns"] = tau
        residuals = [v - (t0 + t0_code * r[1] + tau * r[2]) for r, v in zip(rows, values)]
        fitted[f"fit_rms_{name}_ps"] = 1000 * math.sqrt(sum(e * e for e in residuals) / len(residuals))
    return fitted


def compare(transistor, model):
    """Largest relative delay error in percent, and the transistors' and the model's worst delays.

    transistor: Case list of the compared cases; model: (code, v_in_mv, decision, delay_ns) in the same order.
    """
    if not transistor:
        raise ValueError("no cases to compare")
    if len(transistor) != len(model):
        raise ValueError(f"{len(transistor)} transistor cases against {len(model)} model cases")
    error = 0.0
    for case, (code, v_in_mv, decision, delay) in zip(transistor, model):
        if code != case.code or abs(v_in_mv - case.v_in_mv) > 0.01:
            raise ValueError(f"the model ran another case: {code} {v_in_mv} against {case}")
        if case.delay_ns <= 0:
            raise ValueError(f"the transistors did not read {case}")
        if decision != case.data:
            raise ValueError(f"the model decided {decision} where the transistors read {case.data}: {case}")
        error = max(error, abs(delay - case.delay_ns) / case.delay_ns * 100)
    worst_transistor = max(case.delay_ns for case in transistor)
    worst_model = max(m[3] for m in model)
    return error, worst_transistor, worst_model


def format_params(params, header):
    missing = [k for k in PARAM_KEYS if k not in params]
    if missing:
        raise ValueError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# {line}" for line in header]
    lines += [f"{key} {params[key]:.6g}" for key in PARAM_KEYS]
    return "\n".join(lines) + "\n"


def read_params(text):
    params = {}
    for line in text.splitlines():
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in PARAM_KEYS:
            raise ValueError(f"bad parameter line: {line}")
        if fields[0] in params:
            raise ValueError(f"parameter given twice: {fields[0]}")
        params[fields[0]] = float(fields[1])
    missing = [k for k in PARAM_KEYS if k not in params]
    if missing:
        raise ValueError(f"parameters missing: {', '.join(missing)}")
    return params


def split_at_se_mv(params):
    """The model's bitline split when SE rises: the cell current over the bitline's capacitance."""
    slope = params["i_cell_ua"] / params["c_bl_ff"]
    return min(1000 * slope * (params["t_se_ns"] - params["t_wl_ns"]), params["v_swing_mv"])
