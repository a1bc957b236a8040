
import numpy as np
import pytest

from loubri.ngspice import SimulationError
from loubri import reference
from loubri.measure import MeasurementError
from loubri.reference import (
    UNITS_R0,
    UNITS_RD,
    UNITS_ROUT,
    UNITS_RP,
    mirror_ratio,
    model_code_figures,
    parse_nodes,
    temperature_tag,
)


# MIRROR RATIO
def node_voltages(ratio):
    vb, ve1, ptat = 0.69, 0.688, 0.083
    i_b = vb / UNITS_R0 + (vb - ve1) / UNITS_RD + ptat / UNITS_RP
    return {
        "vref": np.array([ratio * i_b * UNITS_ROUT]),
        "vb": np.array([vb]),
        "ve1": np.array([ve1]),
        "ptat": np.array([ptat]),
    }


@pytest.mark.parametrize("ratio", [1.0, 1.002, 0.5])
def test_mirror_ratio_known_answer(ratio):
    assert mirror_ratio(node_voltages(ratio))[0] == pytest.approx(ratio, rel=1e-12)


# NODE LIST
PRINTED = """vref = 7.496748e-01
xdut.gate = 8.312000e-01
xdut.a = 6.867694e-01
xdut.b = 6.867900e-01
tp0 = 1.800000e+00
trim3 = 1.800000e+00
xdut.xtrim.t0 = 0.000000e+00
vdd#branch = -2.276909e-05
m.xdut.xamp.xcn1.msky130_fd_pr__nfet_01v8#body = 1.106980e-13
ptat = 1.101000e-01
dba = -1.200000e-05
"""


def test_nodes_known_answer():
    nodes = parse_nodes(PRINTED)
    assert nodes == {"vref": 0.7496748, "xdut.gate": 0.8312, "xdut.a": 0.6867694, "xdut.b": 0.68679}


@pytest.mark.parametrize(
    "text",
    [
        PRINTED + "xdut.e1 7.1e-01 volts\n",
        PRINTED.replace("xdut.a = 6.867694e-01", "xdut.a = nan"),
        PRINTED.replace("vref = 7.496748e-01\n", ""),
        "",
    ],
)
def test_nodes_garbled_fail(text):
    with pytest.raises(SimulationError):
        parse_nodes(text)


# FILE NAMES
def test_temperature_tags_apart():
    # the 27 C files keep their names; each end gets its own
    assert temperature_tag(27.0) == ""
    assert temperature_tag(-40.0) == "_m40c"
    assert temperature_tag(125.0) == "_125c"
    assert temperature_tag(40.0) != temperature_tag(-40.0)


# MODEL CODE
# a falling sweep, 0.75 V between codes 29 and 30
SWEEP_CODES = np.arange(64)
SWEEP_VREF = 0.78 - 0.001 * SWEEP_CODES


def test_model_code_known_answer():
    figures = model_code_figures(SWEEP_CODES, SWEEP_VREF, 30, 28)
    assert figures["code"] == 30
    assert figures["model_code"] == 28
    assert figures["model_code_vref_v"] == pytest.approx(0.752)
    assert figures["model_code_error_pct"] == pytest.approx(0.2 / 0.75)
    assert figures["vref_error_pct"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("sweep_code, model_code", [(30, 31), (31, 30)])
def test_model_code_miss_both_orders(sweep_code, model_code):
    figures = model_code_figures(SWEEP_CODES, SWEEP_VREF, sweep_code, model_code)
    assert figures["model_code_miss"] == 1
    # the drift reference is the model's code, not the sweep's
    assert figures["model_code_vref_v"] == pytest.approx(SWEEP_VREF[model_code])
    assert figures["vref_error_pct"] == pytest.approx((SWEEP_VREF[sweep_code] - 0.75) / 0.75 * 100)


@pytest.mark.parametrize(
    "codes, vrefs, sweep_code, model_code",
    [
        (SWEEP_CODES, SWEEP_VREF, 30, 64),
        (SWEEP_CODES, SWEEP_VREF, 30, -1),
        (SWEEP_CODES, SWEEP_VREF, 30, 29.5),
        (SWEEP_CODES, SWEEP_VREF, True, 30),
        (SWEEP_CODES, np.where(SWEEP_CODES == 5, np.nan, SWEEP_VREF), 30, 30),
        (SWEEP_CODES[1:], SWEEP_VREF[1:], 30, 30),
        (SWEEP_CODES, SWEEP_VREF[:-1], 30, 30),
        ([], [], 0, 0),
    ],
)
def test_model_code_garbled_fail(codes, vrefs, sweep_code, model_code):
    with pytest.raises(MeasurementError):
        model_code_figures(codes, vrefs, sweep_code, model_code)


# TEMPERATURE LEGS
def test_temperature_legs_walk_out_from_27():
    temps = np.arange(-40.0, 126.0, 5.0)
    legs = reference.temperature_legs(temps)
    # every temperature once, each leg within 20 C of its nodeset, each leg from the last point of the one before
    walked = sorted(t for _, leg in legs for t in leg)
    assert walked == sorted(temps.tolist())
    for origin, leg in legs:
        assert all(abs(t - origin) <= reference.NODESET_REACH for t in leg)
    assert legs[0] == (27.0, [25.0, 20.0, 15.0, 10.0])
    assert legs[1][0] == 10.0
    assert (27.0, [30.0, 35.0, 40.0, 45.0]) in legs
    assert legs[-1] == (105.0, [110.0, 115.0, 120.0, 125.0])


@pytest.mark.parametrize("temps", [[], [30.0, 30.0], [27.0, 80.0]])
def test_temperature_legs_bad_input_fails(temps):
    # none, one twice, or a gap wider than the reach
    with pytest.raises(MeasurementError):
        reference.temperature_legs(temps)


def test_loop_nodeset_renames_the_ports():
    lines = reference.loop_nodeset({"xdut.gate": 0.7, "vrefbuf": 0.75, "xdut.a": 0.6}).splitlines()
    assert ".nodeset v(gate)=0.7" in lines and ".nodeset v(gdrive)=0.7" in lines
    assert ".nodeset v(bfb)=0.75" in lines and ".nodeset v(vrefbuf)=0.75" in lines
    assert ".nodeset v(xdut.a)=0.6" in lines
    assert not any("xdut.gate" in line for line in lines)
