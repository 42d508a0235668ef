"""Characterise the read path at one corner, fit the real-number model, and compare it with the transistors.

Run by signoff as a command bench (model_agreement, model_sweep) with SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR set. The transistors are column 0 with its timing and the sense amplifier (extracted where it is
drawn), as in the sense-delay bench.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from tuplatch import cpu_report, icarus, model_fit

ROOT = Path(__file__).resolve().parent.parent

# fit cases: splits past each code's trip point, both decisions
FIT_SPLITS_MV = {0: (20, 40, 160, 320), 31: (40, 160), -31: (40, 160)}
# compared cases: 80 mV, from zero at TRIM 0 and from the trip point at +31 and -31, as the sense-delay row
COMPARE_MV = 80
# swept cases of the record, from zero at TRIM 0
SWEEP_MV = (10, 14, 20, 28, 40, 56, 80, 113, 160, 226, 320, 400)

GROUP_FIT = 0
GROUP_COMPARE = 1
GROUP_SWEEP = 3


def case_table(sweep):
    """Codes in the order run and the cases, as (code index, data, from trip point, margin mV, group)."""
    codes = [0, 31, -31]
    cases = []
    for index, code in enumerate(codes):
        for split in FIT_SPLITS_MV[code]:
            for data in (1, 0):
                cases.append((index, data, 1, split, GROUP_FIT))
        for data in (1, 0):
            cases.append((index, data, 0 if code == 0 else 1, COMPARE_MV, GROUP_COMPARE))
        if sweep and code == 0:
            for split in SWEEP_MV:
                for data in (1, 0):
                    cases.append((index, data, 0, split, GROUP_SWEEP))
    return codes, cases


def table_block(codes, cases):
    lines = ["* case table, written by tuplatch/model_agreement.py", ".control"]
    lines.append(f"let codes = vector({len(codes)})")
    lines.append(f"let code_bisect = vector({len(codes)})")
    for index, code in enumerate(codes):
        lines.append(f"let codes[{index}] = {code}")
        lines.append(f"let code_bisect[{index}] = 1")
    for name in ("case_code", "case_data", "case_ref", "case_margin", "case_group"):
        lines.append(f"let {name} = vector({len(cases)})")
    for k, (index, data, from_trip, margin_mv, group) in enumerate(cases):
        lines.append(f"let case_code[{k}] = {index}")
        lines.append(f"let case_data[{k}] = {data}")
        lines.append(f"let case_ref[{k}] = {from_trip}")
        lines.append(f"let case_margin[{k}] = {margin_mv / 1000:.6g}")
        lines.append(f"let case_group[{k}] = {group}")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def inline(name):
    return (ROOT / name).read_text().replace("$ROOT", str(ROOT))


def decap_nodes(netlist_text):
    """The amplifier's decap nodes as the engine names them: flattened into the core's name where extracted."""
    text = netlist_text.lower()
    if "xcore_cdp" in text and "xcore_cdn" in text:
        return "xsa.xcore_cdp", "xsa.xcore_cdn"
    if re.search(r"^\s*xcd[pn]\s+cd[pn]\s", text, re.MULTILINE):
        return "xsa.xcore.cdp", "xsa.xcore.cdn"
    raise SystemExit("error: the netlist has neither the schematic's nor the extracted decap nodes")


def write_deck(path, header, netlist, corner, sweep):
    codes, cases = case_table(sweep)
    node_p, node_n = decap_nodes(Path(netlist).read_text())
    engine = inline("benches/sense_cases.inc")
    engine = engine.replace("set decap_node_p = xsa.xcore.cdp", f"set decap_node_p = {node_p}")
    engine = engine.replace("set decap_node_n = xsa.xcore.cdn", f"set decap_node_n = {node_n}")
    parts = [
        f"tuplatch read model characterisation at {corner}\n",
        f".include {header}\n",
        f".include {netlist}\n",
        inline("benches/model_char.inc"),
        table_block(codes, cases),
        engine,
        inline("benches/model_char_end.inc"),
        ".end\n",
    ]
    path.write_text("\n".join(parts))


def run(command, log, cwd):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
    text = Path(log).read_text()
    if result.returncode != 0:
        sys.stdout.write(text[-3000:])
        raise SystemExit(f"error: {' '.join(map(str, command))} exited with {result.returncode}")
    return text


def characterise(work, corner, sweep):
    deck = work / "model_char.sp"
    write_deck(deck, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], corner, sweep)
    text = run(["ngspice", "-b", str(deck)], work / "model_char.log", work)
    for line in text.splitlines():
        if line.lower().lstrip().startswith("error") or "failed!" in line:
            raise SystemExit(f"error: the characterisation failed: {line.strip()}")
    return model_fit.parse_transistor_log(text)


def fit(cases, trips, figures):
    for name in ("t_se_ns", "t_wl_ns", "c_bl_p_ff", "c_bl_n_ff", "i_cell_ua"):
        if name not in figures:
            raise SystemExit(f"error: the characterisation printed no {name}")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise SystemExit("error: SIGNOFF_VDD is not set")
    v_os, lsb_pos, lsb_neg = model_fit.trim_steps(trips)
    params = {
        "vdd_v": vdd,
        "t_wl_ns": figures["t_wl_ns"],
        "t_se_ns": figures["t_se_ns"],
        "i_cell_ua": figures["i_cell_ua"],
        "c_bl_ff": (figures["c_bl_p_ff"] + figures["c_bl_n_ff"]) / 2,
        "v_os_mv": v_os,
        "lsb_pos_mv": lsb_pos,
        "lsb_neg_mv": lsb_neg,
        "v_swing_mv": 1000 * vdd,
        "v_floor_mv": model_fit.V_FLOOR_MV,
    }
    delays = model_fit.fit_delays(cases, trips, params["v_swing_mv"])
    params.update({k: v for k, v in delays.items() if k in model_fit.PARAM_KEYS})
    return params, delays


def run_model(work, params_file, cases):
    cases_file = work / "model_cases.txt"
    cases_file.write_text("".join(f"{c.code} {c.v_in_mv:.6g}\n" for c in cases))
    try:
        text = icarus.simulate("tb_sense_delay", ["model/tuplatch_model.sv", "model/tb_sense_delay.sv"], work,
                               [f"+params={params_file}", f"+cases={cases_file}"])
    except icarus.IcarusError as error:
        raise SystemExit(f"error: the model's delay bench failed: {error}") from error
    return model_fit.parse_model_output(text)


def write_sweep(path, cases):
    """Transistor cases for the plot; a case read wrong keeps the data applied, with delay_ns=-1."""
    lines = ["# the data applied as decision; delay_ns=-1 where DOUT did not switch to it\n"]
    lines += [f"case code={c.code} v_in_mv={c.v_in_mv:.6g} decision={c.data} delay_ns={c.delay_ns:.6g}\n"
              for c in cases]
    path.write_text("".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", action="store_true",
                        help="also sweep the split from 10 to 400 mV at TRIM 0, transistors and model")
    args = parser.parse_args(argv)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise SystemExit(f"error: {name} is not set; run this through signoff")
    work = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")

    cases, trips, figures = characterise(work, corner, args.sweep)
    params, delays = fit(cases, trips, figures)
    params_file = work / "model_params.txt"
    params_file.write_text(model_fit.format_params(params, [
        f"tuplatch model parameters at {corner}; generated by tuplatch/model_agreement.py from transistor runs",
        "(column 0, timing and sense amplifier), do not edit"]))

    compared = [c for c in cases if c.group == GROUP_COMPARE]
    swept = [c for c in cases if c.group == GROUP_SWEEP]
    model = run_model(work, params_file, compared + swept)
    error, worst_transistor, worst_model = model_fit.compare(compared, model[:len(compared)])
    if args.sweep:
        write_sweep(work / "sweep_transistor.txt", swept)
        (work / "sweep_model.txt").write_text("".join(
            f"case code={code} v_in_mv={v:.6g} decision={d} delay_ns={t:.6g}\n"
            for code, v, d, t in model[len(compared):]))

    for case, (_, _, _, delay) in zip(compared, model):
        print(f"compared code {case.code:+d} data {case.data} at {case.v_in_mv:.2f} mV: "
              f"transistors {case.delay_ns:.4f} ns, model {delay:.4f} ns")
    for key in model_fit.PARAM_KEYS:
        print(f"{key} = {params[key]:.6g}")
    print(f"fit_rms_one_ps = {delays['fit_rms_one_ps']:.3g}")
    print(f"fit_rms_zero_ps = {delays['fit_rms_zero_ps']:.3g}")
    print(f"split_at_se_mv = {model_fit.split_at_se_mv(params):.4g}")
    print(f"t_transistor_ns = {worst_transistor:.5g}")
    print(f"t_model_ns = {worst_model:.5g}")
    print(f"delay_error_pct = {error:.4g}")
    print(f"cpu_s = {cpu_report.own_cpu_s():.2f}")


if __name__ == "__main__":
    main()
