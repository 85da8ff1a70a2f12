"""What each detector adds in normal operation: capacitance at the gates and sources, NF, supply current."""

import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import sweep  # noqa: E402

F0 = 2.44e9
NODES = ("xdut.gp", "xdut.gn", "srcp", "srcn")


def admittance_control(node):
    return "\n".join(
        [
            "ac lin 1 2.44e9 2.44e9",
            f"let y = 1 / v({node})",
            f"let c_ff = imag(y) / (2 * pi * {F0:g}) * 1e15",
            "print c_ff",
        ]
    )


def figures(env, detector, code):
    lines = sweep.DETECTORS[detector]
    result = {}
    for node in NODES:
        body = "\n".join(lines + [common.quiet_source(env), f"iprobe 0 {node} dc 0 ac 1"])
        log, _ = common.run(env, f"load_{detector or 'core'}_{node}", common.deck("capacitance at one node", env, code, body, admittance_control(node)))
        result[f"c_{node}_ff"] = common.value(log, "c_ff")
    control = "\n".join(
        [
            "op",
            "let idd_ma = -i(vsup) * 1e3",
            "print idd_ma",
            "noise v(outp, outn) vsourcep lin 1 2.44e9 2.44e9 1",
            "setplot noise1",
            "let total = onoise_spectrum",
            "let source = sqrt(onoise_rsourcep^2 + onoise_rsourcen^2)",
            "print total source",
        ]
    )
    body = "\n".join(lines + [common.quiet_source(env, ("dc 0 ac 1", "dc 0 ac 1 180"))])
    log, _ = common.run(env, f"noise_{detector or 'core'}", common.deck("noise at one code", env, code, body, control))
    result["nf_db"] = 20 * math.log10(common.value(log, "total") / common.value(log, "source"))
    result["idd_ma"] = common.value(log, "idd_ma")
    return result


def main():
    env = common.environment()
    code = int(sys.argv[1])
    table = {name or "core": figures(env, name, code) for name in ("", "lo_off", "osc_off")}
    (env["dir"] / "load.json").write_text(json.dumps({"code": code, "figures": table}, indent=1))
    core = table["core"]
    for name, row in table.items():
        for key, value in row.items():
            print(f"{name}_{key.replace('.', '_')} = {value:.4f}")
        if name != "core":
            for node in NODES:
                added = row[f"c_{node}_ff"] - core[f"c_{node}_ff"]
                print(f"{name}_added_{node.replace('.', '_')}_ff = {added:.3f}")
            print(f"{name}_added_nf_db = {row['nf_db'] - core['nf_db']:.4f}")


if __name__ == "__main__":
    common.guarded(main, "load")
