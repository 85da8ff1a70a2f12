import math
import runpy
from pathlib import Path

import pytest

from model import noise
from model.noise import NoiseError

ROOT = Path(__file__).resolve().parent.parent

# lines as Magic writes them: flat, X0.., terminals in either order, parasitics and floating-net ties
EXTRACTED = """* bistune, extracted by Magic
.subckt bistune RFIN SRC OUT VDD VSS IREF T0 T1 T2 T3
X0 xbias_src VSS VSS rppd l=12.5u w=1u b=0
X1 net_10_87_35_685 T2 VSS rhigh l=3.66u w=0.5u b=7 ps=0.18u
X2 xstage_x g SRC VSS sg13_lv_nmos ad=0.39p pd=2.39u as=0.39p ps=2.39u w=2u l=0.13u pre_layout=0 rfmode=1
X3 SRC g xstage_x VSS sg13_lv_nmos ad=0.39p pd=2.39u as=0.39p ps=2.39u
+ w=2u l=0.13u pre_layout=0 rfmode=1
X5 vcas VDD VSS rppd l=5u w=1u b=0
X6 VSS VSS VSS VSS sg13_lv_nmos ad=1.632p pd=10.28u as=0 ps=0 w=4.8u l=0.13u pre_layout=0
X7 xstage_x vcasg OUT VSS sg13_lv_nmos w=2u l=0.13u pre_layout=0 rfmode=1
X14 net_15_37_35_865 net_10_87_35_685 VDD VDD sg13_lv_pmos w=0.15u l=4.5u pre_layout=0
X15 VDD dmid cap_cmim l=58u w=58u
X16 g net_15_37_35_865 cap_cmim l=4u w=4u
X17 net_15_37_35_865 net_10_87_35_685 SRC VSS sg13_lv_nmos w=4.8u l=0.13u pre_layout=0
X20 SRC net_10_87_35_685 net_15_37_35_865 VSS sg13_lv_nmos w=4.8u l=0.13u pre_layout=0
X21 VSS VSS cap_cmim l=4u w=4u
X22 g g cap_cmim l=4u w=4u
X31 VDD IREF IREF VSS sg13_lv_nmos w=0.5u l=1u pre_layout=0 rfmode=1
X40 VSS IREF xbias_mid VSS sg13_lv_nmos w=2u l=0.13u pre_layout=0 rfmode=1
X41 xbias_mid vcas IREF VSS sg13_lv_nmos w=2u l=0.13u pre_layout=0 rfmode=1
X42 vcas vcas xbias_src VSS sg13_lv_nmos w=2u l=0.13u pre_layout=0 rfmode=1
X72 g IREF VSS rppd l=30u w=0.5u b=3 ps=0.18u
X94 vcasg vcas VSS rppd l=1u w=1u b=0
X125 VSS dmid VSS rppd l=1u w=48u b=0
X279 OUT VDD VSS rppd l=1u w=4u b=0
X300 g RFIN cap_cmim l=47u w=47u
X301 IREF VSS cap_cmim l=36u w=36u
Cw0 IREF RFIN 1.17439e-15
Rfloat0 net_110_n9 0 1e15
.ends
"""

EXTRACTED_GROUPS = {
    "x0": "bias",
    "x1": "gate_resistors",
    "x2": "m1",
    "x3": "m1",
    "x5": "bias",
    "x6": "other",
    "x7": "m2",
    "x14": "holds",
    "x15": "other",
    "x16": "other",
    "x17": "switches",
    "x20": "switches",
    "x21": "other",
    "x22": "other",
    "x31": "bias",
    "x40": "bias",
    "x41": "bias",
    "x42": "bias",
    "x72": "rb",
    "x94": "bias",
    "x125": "decap",
    "x279": "rq",
    "x300": "other",
    "x301": "other",
    "cw0": "other",
    "rfloat0": "other",
}

# the same kinds in the schematic's hierarchy, with its comments
SCHEMATIC = """.subckt lna_stage G S D VCAS VSS
xm1_0 X G S VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 rfmode=1
xm2_0 D VCAS X VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 rfmode=1
.ends lna_stage
.subckt trim_unit G S T VDD VSS
xcap G bottom cap_cmim w=4u l=4u ; 25 fF
xswitch bottom gate S VSS sg13_lv_nmos w=9.6u l=0.13u ng=2
xhold bottom gate VDD VDD sg13_lv_pmos w=0.15u l=4.5u
xgate T gate VSS rhigh w=0.5u l=3.66u b=7
.ends
.subckt trim_bank G S T0 T1 T2 T3 VDD VSS
xbit0unit0 G S T0 VDD VSS trim_unit
xbit3unit7 G S T3 VDD VSS trim_unit
.ends
.subckt lna_bias IREF G VCAS VDD VSS
* replica
xm3a mid IREF VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm3c IREF VCAS mid VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm3e IREF IREF VDD VSS sg13_lv_nmos w=0.5u l=1u ng=1
xcb IREF VSS cap_cmim w=36u l=36u
xrb IREF G VSS rppd w=0.5u l=30u b=3
xr1 VDD VCAS VSS rppd w=1u l=5u b=0
xm4 VCAS VCAS src VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xr2 src VSS VSS rppd w=1u l=12.5u b=0
.ends
.subckt bistune RFIN SRC OUT VDD VSS IREF T0 T1 T2 T3
xstage G SRC OUT VCASG VSS lna_stage
xbank G SRC T0 T1 T2 T3 VDD VSS trim_bank
xbias IREF G VCAS VDD VSS lna_bias
xrstop VCAS VCASG VSS rppd w=1u l=1u b=0
xcdc G RFIN cap_cmim w=47u l=47u
xrq OUT VDD VSS rppd w=4u l=1u b=0
xcdec0 VDD dmid cap_cmim w=58u l=58u ; 5 pF
xrdec dmid VSS VSS rppd w=48u l=1u b=0
.ends bistune
"""

SCHEMATIC_GROUPS = {
    "xstage.xm1_0": "m1",
    "xstage.xm2_0": "m2",
    "xbank.xbit0unit0.xcap": "other",
    "xbank.xbit0unit0.xswitch": "switches",
    "xbank.xbit0unit0.xhold": "holds",
    "xbank.xbit0unit0.xgate": "gate_resistors",
    "xbank.xbit3unit7.xcap": "other",
    "xbank.xbit3unit7.xswitch": "switches",
    "xbank.xbit3unit7.xhold": "holds",
    "xbank.xbit3unit7.xgate": "gate_resistors",
    "xbias.xm3a": "bias",
    "xbias.xm3c": "bias",
    "xbias.xm3e": "bias",
    "xbias.xcb": "other",
    "xbias.xrb": "rb",
    "xbias.xr1": "bias",
    "xbias.xm4": "bias",
    "xbias.xr2": "bias",
    "xrstop": "bias",
    "xcdc": "other",
    "xrq": "rq",
    "xcdec0": "other",
    "xrdec": "decap",
}


def groups_of(text):
    return noise.classify(noise.flatten(noise.parse_netlist(text)))


def test_extracted_lines_land_in_their_groups():
    assert groups_of(EXTRACTED) == EXTRACTED_GROUPS


def test_schematic_lines_land_in_their_groups():
    assert groups_of(SCHEMATIC) == SCHEMATIC_GROUPS


def test_schematic_nets_are_named_as_at_the_top():
    devices = {device.path: device for device in noise.flatten(noise.parse_netlist(SCHEMATIC))}
    assert devices["xstage.xm1_0"].nets == ("xstage.x", "g", "src", "vss")
    assert devices["xbank.xbit3unit7.xgate"].nets == ("t3", "xbank.xbit3unit7.gate", "vss")
    assert devices["xbias.xrb"].params == {"w": "0.5u", "l": "30u", "b": "3"}


def test_the_project_schematic_is_placed_by_its_instance_names():
    text = "\n".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in ("lna_stage", "trim_unit", "trim_bank", "lna_bias", "bistune"))
    groups = groups_of(text)
    by_name = {
        "xm1_": "m1",
        "xm2_": "m2",
        "xswitch": "switches",
        "xhold": "holds",
        "xgate": "gate_resistors",
        "xrb": "rb",
        "xrq": "rq",
        "xrdec": "decap",
        "xm3": "bias",
        "xm4": "bias",
        "xr1": "bias",
        "xr2": "bias",
        "xc": "other",
    }
    for path, group in groups.items():
        leaf = path.split(".")[-1]
        (expected,) = [value for prefix, value in by_name.items() if leaf.startswith(prefix)]
        assert group == expected, path
    counts = {key: list(groups.values()).count(key) for key in set(groups.values())}
    fingers = runpy.run_path("spice/lna_stage.py")["FINGERS"]
    assert counts["m1"] == counts["m2"] == fingers
    assert counts["switches"] == counts["holds"] == counts["gate_resistors"] == 15
    assert counts["rb"] == counts["rq"] == counts["decap"] == 1


@pytest.mark.parametrize(
    "line, name",
    [
        ("xbad OUT g VSS rppd w=1u l=1u b=0", "xbad"),
        ("xbad OUT g SRC VSS sg13_lv_nmos w=2u l=0.13u", "xbad"),
        ("xbad g src VSS sg13_hv_nmos w=2u l=0.45u", "xbad"),
        ("rbad OUT VDD 1k", "rbad"),
        ("xbad T0 OUT VSS rhigh w=0.5u l=3.66u b=7", "xbad"),
        ("xbad net_1 net_2 VDD VDD sg13_lv_pmos w=0.15u l=4.5u", "xbad"),
    ],
)
def test_a_device_that_fits_no_group_is_named(line, name):
    text = EXTRACTED.replace(".ends", line + "\n.ends")
    with pytest.raises(NoiseError, match=rf"^{name}:"):
        groups_of(text)


def test_gate_side_follows_the_nets():
    devices = noise.flatten(noise.parse_netlist(EXTRACTED))
    side = noise.gate_side(devices, noise.classify(devices))
    assert side["rb"] == side["holds"] == side["switches"] == side["gate_resistors"] == "yes"
    assert side["m1_channel"] == side["m1_gate"] == side["m1_substrate"] == "yes"
    assert side["rq"] == side["m2"] == side["bias"] == side["decap"] == side["lg"] == "no"
    assert side["other"] == "partly"


PRINTED = """frequency = 2.4400000000e+09
inoise_spectrum = 1.2000000000e-09
onoise_n.xdut.x2.nsg13_lv_nmos = 5.0000000000e-10
onoise_n.xdut.x2.nsg13_lv_nmos_flicker = 0.0000000000e+00
onoise_n.xdut.x2.nsg13_lv_nmos_flicker = 3.0000000000e-10
onoise_n.xdut.x2.nsg13_lv_nmos_idid = 4.0000000000e-10
onoise_n.xdut.x72.nr1 = 2.0000000000e-10
onoise_n.xdut.x72.nr1_body thermal noise = 2.0000000000e-10
onoise_n.xdut.x72.nr1_end 1 parasitic shot noise = 0.0000000000e+00
onoise_rsource = 2.4000000000e-09
onoise_rsource_thermal = 2.4000000000e-09
onoise_spectrum = 2.4000000000e-09
"""


def test_printed_vectors_keep_names_with_spaces_and_both_flicker_generators():
    vectors, inoise = noise.parse_vectors(PRINTED)
    assert inoise == 1.2e-9
    assert vectors["n.xdut.x2.nsg13_lv_nmos_flicker"] == [0.0, 3e-10]
    assert vectors["n.xdut.x72.nr1_body thermal noise"] == [2e-10]
    devices = noise.totals_and_generators(vectors)
    assert set(devices) == {"n.xdut.x2.nsg13_lv_nmos", "n.xdut.x72.nr1", "rsource"}
    assert devices["n.xdut.x2.nsg13_lv_nmos"][1] == {"flicker": [0.0, 3e-10], "idid": [4e-10]}


GAIN = 2.0
SOURCE_290 = 4 * noise.BOLTZMANN * noise.T0_KELVIN * noise.RS * GAIN**2
# powers in V^2/Hz; the source as ngspice 45 gives it for temp=16.85, at 317 K
POWERS = {
    "rsource": {"thermal": [SOURCE_290 * 317.0 / 290.0]},
    "rlg": {"thermal": [0.50e-18]},
    "rld": {"thermal": [0.06e-18]},
    "riref": {"thermal": [0.001e-18]},
    "n.xdut.x2.nsg13_lv_nmos": {"idid": [0.80e-18], "rgate": [0.10e-18], "rbulk": [0.05e-18], "flicker": [0.01e-18, 0.02e-18]},
    "n.xdut.x3.nsg13_lv_nmos": {"idid": [0.40e-18], "igig": [0.04e-18]},
    "n.xdut.x7.nsg13_lv_nmos": {"idid": [0.30e-18]},
    "n.xdut.x72.nr1": {"body thermal noise": [0.03e-18], "end 1 resistance thermal noise": [0.01e-18]},
    "n.xdut.x14.nsg13_lv_pmos": {"idid": [0.07e-18]},
    "n.xdut.x94.nr1": {"body thermal noise": [0.20e-18]},
    "r.xdut.x16.r1": {"thermal": [0.002e-18]},
}
EXPECTED = {
    "lg": 0.50e-18,
    "ld": 0.06e-18,
    "other": 0.003e-18,
    "m1_channel": (0.80 + 0.01 + 0.02 + 0.40 + 0.04) * 1e-18,
    "m1_gate": 0.10e-18,
    "m1_substrate": 0.05e-18,
    "m2": 0.30e-18,
    "rb": 0.04e-18,
    "holds": 0.07e-18,
    "bias": 0.20e-18,
}


def made_up(powers=POWERS, total_scale=1.0):
    vectors, total = {}, 0.0
    for name, generators in powers.items():
        power = sum(sum(values) for values in generators.values())
        total += power
        vectors[name] = [math.sqrt(power)]
        for generator, values in generators.items():
            vectors[f"{name}_{generator}"] = [math.sqrt(value) for value in values]
    vectors["spectrum"] = [math.sqrt(total * total_scale)]
    inoise = vectors["spectrum"][0] / GAIN
    return vectors, inoise


def test_known_answer_sum():
    vectors, inoise = made_up()
    result = noise.breakdown(vectors, inoise, EXTRACTED_GROUPS)
    assert result.gain == pytest.approx(GAIN, rel=1e-12)
    assert result.source_kelvin == pytest.approx(317.0, rel=1e-9)
    expected = {**EXPECTED, "source": SOURCE_290 * 317.0 / 290.0}
    for key in noise.GROUP_KEYS:
        assert result.powers[key] == pytest.approx(expected.get(key, 0.0), rel=1e-9, abs=1e-30), key
    assert result.devices["x2"] == pytest.approx(0.98e-18, rel=1e-9)

    rows, factor = noise.table(result)
    rest = sum(EXPECTED.values())
    assert factor == pytest.approx(1 + rest / SOURCE_290, rel=1e-9)
    parts = {row.key: row.part for row in rows}
    shares = {row.key: row.share_pct for row in rows}
    assert parts["source"] == pytest.approx(1.0, rel=1e-12)
    assert parts["m1_channel"] == pytest.approx(1.27e-18 / SOURCE_290, rel=1e-9)
    assert shares["holds"] == pytest.approx(100 * 0.07e-18 / (SOURCE_290 + rest), rel=1e-9)
    assert sum(shares.values()) == pytest.approx(100.0, rel=1e-12)
    assert sum(parts.values()) - 1 == pytest.approx(factor - 1, rel=1e-12)
    assert [row.key for row in rows] == list(noise.GROUP_KEYS)


def test_shunts_are_scaled_to_rb():
    vectors, inoise = made_up()
    result = noise.breakdown(vectors, inoise, EXTRACTED_GROUPS)
    shunts = noise.shunt_at_gate_us(result, 62.5e3)
    assert shunts == pytest.approx({"rb": 16.0, "holds": 28.0, "gate_resistors": 0.0})
    rows, _ = noise.table(result)
    assert noise.largest_gate_shunt(rows) == "holds"


def test_groups_that_miss_the_total_are_refused():
    vectors, inoise = made_up(total_scale=1.02)
    with pytest.raises(NoiseError, match="add up"):
        noise.breakdown(vectors, inoise, EXTRACTED_GROUPS)
    vectors, inoise = made_up(total_scale=1.005)
    noise.breakdown(vectors, inoise, EXTRACTED_GROUPS)


def test_generators_that_miss_their_device_are_refused():
    vectors, inoise = made_up()
    vectors["n.xdut.x2.nsg13_lv_nmos"] = [vectors["n.xdut.x2.nsg13_lv_nmos"][0] * 1.1]
    with pytest.raises(NoiseError, match="x2.nsg13_lv_nmos: its generators"):
        noise.breakdown(vectors, inoise, EXTRACTED_GROUPS)


@pytest.mark.parametrize(
    "name, message",
    [("n.xdut.x999.nr1", "no such device"), ("rfoo", "no group"), ("n.xdut.x2.nsg13_lv_nmos", "generators")],
)
def test_a_vector_that_fits_no_group_is_named(name, message):
    powers = dict(POWERS)
    powers[name] = {"thermal": [0.01e-18]} if name != "n.xdut.x2.nsg13_lv_nmos" else {"idid": [0.8e-18], "newsource": [0.1e-18]}
    vectors, inoise = made_up(powers)
    with pytest.raises(NoiseError, match=message):
        noise.breakdown(vectors, inoise, EXTRACTED_GROUPS)


def test_every_resistor_of_the_board_has_a_group():
    names = [line.split()[0].lower() for line in Path("benches/board.spice").read_text().splitlines() if line[:1].lower() == "r"]
    assert names
    assert sorted(set(names) - set(noise.BOARD)) == []
