from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.headroom import (
    EdgeOutsideSweep,
    interpolate_at,
    parse_sweep,
    read_sweep,
    saturation_margins,
    window,
    worst_margin,
)

CASES = Path(__file__).resolve().parent / "cases" / "headroom"
SWEEP = np.round(np.arange(0.6, 1.3 + 1e-9, 0.005), 6)
VCM = 0.95
LOW, HIGH = 0.8123, 1.1377


def linear(slope, crossing):
    return slope * (SWEEP - crossing)


def rows(**margins):
    return list(margins), np.array(list(margins.values()))


# tail units lose saturation below LOW, the pair above HIGH, others cross farther out
def reference():
    return rows(**{
        "xsplit_p.xt1": linear(0.9, LOW),
        "xload_p.xt1": linear(0.9, 0.7712),
        "xsplit_p.xm3": np.full(SWEEP.size, 0.5),
        "xsplit_p.xm1": linear(-0.7, 1.2011),
        "xload_p.xm1": linear(-0.7, HIGH),
    })


# edges
def test_edges_of_linear_margins():
    names, margins = reference()
    found = window(SWEEP, margins, names, VCM)
    assert found.low_v == pytest.approx(LOW, abs=1e-3)
    assert found.high_v == pytest.approx(HIGH, abs=1e-3)
    assert found.contains_vcm
    assert found.cm_margin_mv == pytest.approx(1000 * (VCM - LOW), abs=1.0)


def test_nearer_edge_is_the_high_one():
    names, margins = reference()
    found = window(SWEEP, margins, names, 1.05)
    assert found.cm_margin_mv == pytest.approx(1000 * (HIGH - 1.05), abs=1.0)


def test_edges_between_points_are_interpolated():
    names, margins = reference()
    found = window(SWEEP, margins, names, VCM)
    assert abs(found.low_v - 0.815) > 1e-3 and abs(found.low_v - 0.81) > 1e-3
    assert found.low_v == pytest.approx(LOW, abs=1e-6)
    assert found.high_v == pytest.approx(HIGH, abs=1e-6)


def test_edge_on_a_sweep_point():
    names, margins = rows(tail=linear(1.0, 0.8), pair=linear(-1.0, 1.2))
    found = window(SWEEP, margins, names, VCM)
    assert (found.low_v, found.high_v) == (pytest.approx(0.8), pytest.approx(1.2))


# edge devices
@pytest.mark.parametrize("first", [True, False])
def test_edge_devices_in_first_and_last_row(first):
    low_setter = ("xsplit_n.xt8", linear(0.9, LOW))
    high_setter = ("xload_n.xm2", linear(-0.6, HIGH))
    others = [("xsplit_p.xt1", linear(1.1, 0.79)), ("xload_p.xm1", linear(-0.8, 1.16)),
              ("xdac_n.xseg3_1", linear(0.7, 0.80))]
    order = [low_setter, *others, high_setter] if first else [high_setter, *others, low_setter]
    names, margins = rows(**dict(order))
    found = window(SWEEP, margins, names, VCM)
    assert found.low_device == "xsplit_n.xt8"
    assert found.high_device == "xload_n.xm2"
    assert found.low_v == pytest.approx(LOW, abs=1e-3)
    assert found.high_v == pytest.approx(HIGH, abs=1e-3)


def test_edge_device_is_the_last_to_saturate():
    # steep crosses at 0.812, gentle at 0.814, both between the points 0.810 and 0.815
    names, margins = rows(steep=linear(4.0, 0.812), gentle=linear(0.5, 0.814), pair=linear(-1.0, 1.2))
    index = int(np.flatnonzero(np.isclose(SWEEP, 0.81))[0])
    assert margins[0, index] < margins[1, index] < 0
    found = window(SWEEP, margins, names, VCM)
    assert found.low_device == "gentle"
    assert found.low_v == pytest.approx(0.814, abs=1e-6)


def test_worst_margin_and_its_row():
    margins = np.array([[0.3, -0.1, 0.2], [0.1, 0.4, 0.2], [0.2, 0.0, -0.5]])
    worst, which = worst_margin(margins)
    np.testing.assert_allclose(worst, [0.1, -0.1, -0.5])
    np.testing.assert_array_equal(which, [1, 0, 2])


# vcm outside the window
@pytest.mark.parametrize("vcm, margin_mv", [(0.75, 1000 * (0.75 - LOW)), (1.2, 1000 * (HIGH - 1.2))])
def test_vcm_outside_gives_a_negative_figure(vcm, margin_mv):
    names, margins = reference()
    found = window(SWEEP, margins, names, vcm)
    assert not found.contains_vcm
    assert found.cm_margin_mv < 0
    assert found.cm_margin_mv == pytest.approx(margin_mv, abs=1.0)
    assert found.low_v == pytest.approx(LOW, abs=1e-3)
    assert found.high_v == pytest.approx(HIGH, abs=1e-3)


def test_window_is_the_one_around_vcm():
    names, margins = reference()
    notch = 0.5 * np.abs(SWEEP - 1.0) - 0.01
    names, margins = names + ["notch"], np.vstack([margins, notch])
    below = window(SWEEP, margins, names, VCM)
    assert below.low_v == pytest.approx(LOW, abs=1e-3)
    assert below.high_v == pytest.approx(0.98, abs=1e-3)
    assert below.high_device == "notch"
    above = window(SWEEP, margins, names, 1.1)
    assert above.low_v == pytest.approx(1.02, abs=1e-3)
    assert above.high_v == pytest.approx(HIGH, abs=1e-3)
    inside = window(SWEEP, margins, names, 0.99)
    assert inside.cm_margin_mv == pytest.approx(-10.0, abs=1.0)


# edges beyond the sweep
def test_low_edge_below_the_sweep_fails():
    names, margins = reference()
    keep = SWEEP >= 0.85
    with pytest.raises(EdgeOutsideSweep, match="low edge lies below the sweep start, 0.85 V"):
        window(SWEEP[keep], margins[:, keep], names, VCM)


def test_high_edge_above_the_sweep_fails():
    names, margins = reference()
    keep = SWEEP <= 1.1
    with pytest.raises(EdgeOutsideSweep, match="high edge lies above the sweep end, 1.1 V"):
        window(SWEEP[keep], margins[:, keep], names, VCM)


def test_no_saturated_point_fails():
    names, margins = reference()
    switch = np.full(SWEEP.size, -0.2)
    with pytest.raises(MeasureError, match="no point of the sweep has every device saturated"):
        window(SWEEP, np.vstack([margins, switch]), names + ["xdac_n.xout3"], VCM)


def test_vcm_beyond_the_sweep_fails():
    names, margins = reference()
    with pytest.raises(MeasureError, match="outside the sweep"):
        window(SWEEP, margins, names, 1.4)


# margins
def test_margins_take_magnitudes():
    vds = np.array([[0.25, 0.30], [-0.70, -0.05]])
    vdsat = np.array([[0.10, 0.12], [-0.13, -0.12]])
    np.testing.assert_allclose(saturation_margins(vds, vdsat), [[0.15, 0.18], [0.57, -0.07]])


def test_margins_of_unequal_shapes_fail():
    with pytest.raises(MeasureError, match="equal shapes"):
        saturation_margins(np.zeros((2, 5)), np.zeros((2, 4)))


def test_margin_interpolated_at_vcm():
    names, margins = reference()
    at = interpolate_at(SWEEP, margins, 0.9525)
    assert at[0] == pytest.approx(0.9 * (0.9525 - LOW))
    assert at[4] == pytest.approx(-0.7 * (0.9525 - HIGH))


# bad arrays
@pytest.mark.parametrize("change, message", [
    (lambda s, m, n: (s, m[:, :-1], n), "expected devices by"),
    (lambda s, m, n: (s, m, n[:-1]), "device names for"),
    (lambda s, m, n: (s, m, n[:-1] + n[:1]), "same name"),
    (lambda s, m, n: (s, np.where(np.arange(s.size) == 7, np.nan, m), n), "not a finite number"),
    (lambda s, m, n: (s[::-1], m, n), "must increase"),
    (lambda s, m, n: (s, m[:0], []), "no devices"),
    (lambda s, m, n: (s[:2], m[:, :2], n), "at least 3 points"),
])
def test_bad_arrays_fail(change, message):
    names, margins = reference()
    sweep, margins, names = change(SWEEP, margins, names)
    with pytest.raises(MeasureError, match=message):
        window(sweep, margins, names, VCM)


# wrdata files
GOOD = """\
 v-sweep           @m.xdut.xsplit_p.xt1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsplit_p.xt1.msky130_fd_pr__nfet_01v8[vdsat] V(XDUT.TAIL_P)
 6.0000000000e-01  8.2445948922e-03  1.0705368208e-01  1.1000000000e-01 
 6.0500000000e-01  9.1330505155e-03  1.0705240804e-01  1.1400000000e-01 
 6.1000000000e-01  1.0108765123e-02  1.0705113021e-01  1.1800000000e-01 
"""


def test_sweep_columns_by_name():
    sweep = parse_sweep(GOOD)
    np.testing.assert_allclose(sweep.scale, [0.6, 0.605, 0.61])
    np.testing.assert_allclose(sweep.column("v(xdut.tail_p)"), [0.11, 0.114, 0.118])
    assert sweep.column("@m.xdut.xsplit_p.xt1.msky130_fd_pr__nfet_01v8[vdsat]")[0] == pytest.approx(0.10705368208)


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    (GOOD[:-1], "truncated"),
    (GOOD.split("\n", 1)[1], "no header line"),
    (GOOD.replace("V(XDUT.TAIL_P)", "v-sweep"), "duplicate column v-sweep"),
    (GOOD.replace(" 1.1400000000e-01", " 1.14000x0000e-01"), "line 3: '1.14000x0000e-01' is not a number"),
    (GOOD.replace(" 1.1400000000e-01", " nan"), "line 3: 'nan' is not a finite number"),
    (GOOD.replace(" 1.1800000000e-01", ""), "line 4: 3 fields, expected 4"),
    (GOOD.replace("6.1000000000e-01", "6.0000000000e-01"), "line 4: sweep value does not increase"),
    ("\n".join(GOOD.splitlines()[:3]) + "\n", "2 data rows, at least 3 needed"),
])
def test_garbled_sweep_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        parse_sweep(text)


def test_missing_column_fails():
    with pytest.raises(MeasureError, match=r"no column 'v\(xdut.tail_n\)'"):
        parse_sweep(GOOD).column("v(xdut.tail_n)")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_sweep(tmp_path / "headroom_600_1300.txt")


# columns cut from a slow_cold run of bench/headroom.py, in wrdata's own layout: a split tail unit and a
# load pair device, which set that corner's edges, and a split mirror pfet
def test_recorded_slow_cold_window():
    sweep = read_sweep(CASES / "slow_cold_three_devices.txt")
    devices = ["xsplit_p.xt1", "xload_p.xm1", "xsplit_p.xm4"]
    models = ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8"]
    probes = [f"@m.xdut.{device}.msky130_fd_pr__{model}" for device, model in zip(devices, models)]
    margins = saturation_margins([sweep.column(f"{probe}[vds]") for probe in probes],
                                 [sweep.column(f"{probe}[vdsat]") for probe in probes])
    found = window(sweep.scale, margins, devices, VCM)
    assert sweep.scale.size == 141
    assert (found.low_device, found.high_device) == ("xsplit_p.xt1", "xload_p.xm1")
    assert found.low_v == pytest.approx(0.8117, abs=1e-3)
    assert found.high_v == pytest.approx(1.1332, abs=1e-3)
    assert found.cm_margin_mv == pytest.approx(138.3, abs=1.0)
