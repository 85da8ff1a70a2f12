"""noise bench: trim search, then the output noise at 2.44 GHz at the picked code, by group of devices.

Writes into $SIGNOFF_DIR:
  contributors.txt   one line a group: name, share of the output noise power (%), part of F - 1,
                     whether its devices sit at the gate (yes, no, partly) and its role there
  figures.txt        the figures printed below, as "name = number"
"""

import math
from pathlib import Path

from rfbench import BenchError, deck, environment, guarded, noise_source, pick, run, value

from model import noise, rf

SPOT = 2.44e9
BEGIN, END = "noise_vectors_begin", "noise_vectors_end"


def contributions(env, code):
    control = "\n".join(
        [
            f"noise v(out, vss_die) vsource lin 1 {SPOT:g} {SPOT:g} 1",
            "setplot noise1",
            f"echo {BEGIN}",
            "print all",
            f"echo {END}",
        ]
    )
    log = run(env, "contributors", deck(f"noise contributors at code {code}", env, code, noise_source(env), control))
    if BEGIN not in log or END not in log:
        raise BenchError("contributors: no noise vectors printed")
    return noise.parse_vectors(log[log.index(BEGIN) : log.index(END)])


def rb_ohm(env, device):
    """Rb's resistance at this corner: its own line of the netlist, alone, at 10 mV."""
    sizes = " ".join(f"{name}={setting}" for name, setting in device.params.items())
    text = "\n".join(
        [
            "rb alone",
            f".include {env['header']}",
            f"xrb top 0 0 rppd {sizes}",
            "vrb top 0 10m",
            ".control",
            "op",
            "let rb_ohm = 10m / abs(i(vrb))",
            "print rb_ohm",
            ".endc",
            ".end",
            "",
        ]
    )
    return value(run(env, "rb", text), "rb_ohm")


def main():
    env = environment()
    devices = noise.flatten(noise.parse_netlist(Path(env["netlist"]).read_text()))
    groups = noise.classify(devices)
    side = noise.gate_side(devices, groups)
    (rb,) = [device for device in devices if groups[device.path] == "rb"]

    code, worst_db, _ = pick(env)
    vectors, inoise = contributions(env, code)
    result = noise.breakdown(vectors, inoise, groups)
    rows, factor = noise.table(result)
    roles = {group.key: group.role for group in noise.GROUPS}
    resistance = rb_ohm(env, rb)
    shunts = noise.shunt_at_gate_us(result, resistance)

    lines = ["# group share_pct part_of_f_minus_1 gate_side role"]
    lines += [f"{row.key} {row.share_pct:.4f} {row.part:.5f} {side[row.key]} {roles[row.key]}" for row in rows]
    (env["dir"] / "contributors.txt").write_text("\n".join(lines) + "\n")

    figures = [
        f"code = {code}",
        f"s11_band_max_db = {worst_db:.3f}",
        f"noise_factor = {factor:.5f}",
        f"nf_db = {10 * math.log10(factor):.4f}",
        f"nf_inoise_db = {rf.noise_figure_db(inoise):.4f}",
        f"source_kelvin = {result.source_kelvin:.2f}",
        f"groups_over_total = {sum(result.powers.values()) / result.total:.6f}",
        f"rb_kohm = {resistance / 1e3:.3f}",
    ]
    figures += [f"{row.key}_pct = {row.share_pct:.4f}" for row in rows]
    figures += [f"{key}_shunt_us = {conductance:.2f}" for key, conductance in shunts.items()]
    (env["dir"] / "figures.txt").write_text("\n".join(figures) + "\n")
    print("\n".join(figures))


if __name__ == "__main__":
    guarded(main, "noise bench")
