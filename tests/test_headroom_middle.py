import pytest

from kurib import headroom

D = headroom.Device


def circuit():
    """The middle generator's devices among others: its buffer, reference M's fingers and the bias's copies."""
    return [
        D("xdut.xbuffer_m.xtail", "kurib_buffer", "sg13_lv_nmos", "tail", "ibias", "vss"),
        D("xdut.xbuffer_m.xsink", "kurib_buffer", "sg13_lv_nmos", "out", "stage1", "vss"),
        D("xdut.xbuffer_a.xtail", "kurib_buffer", "sg13_lv_nmos", "tail", "ibias", "vss"),
        D("xdut.xswitch_m.xpass", "kurib_switch", "sg13_lv_nmos", "a", "en", "b"),
        D("xdut.xcore.x5", "kurib_core", "sg13_lv_nmos", "mid_rm", "gm", "vss"),
        D("xdut.xcore.x6", "kurib_core", "sg13_lv_nmos", "dm", "vcas", "mid_rm"),
        D("xdut.xcore.x7", "kurib_core", "sg13_lv_nmos", "mid_3", "tap3", "vss"),
        # bias: the middle copy on PGM under its VCPM cascode, drawn either way round
        D("xdut.xbias.x1", "kurib_bias", "sg13_lv_pmos", "drain_dm", "pgm", "vdd"),
        D("xdut.xbias.x2", "kurib_bias", "sg13_lv_pmos", "idm", "vcpm", "drain_dm"),
        D("xdut.xbias.x3", "kurib_bias", "sg13_lv_pmos", "vdd", "pg", "drain_rm"),
        D("xdut.xbias.x4", "kurib_bias", "sg13_lv_pmos", "drain_rm", "vcpm", "irm"),
        # the A copy, on PG under a VCP cascode, runs in either mode
        D("xdut.xbias.x8", "kurib_bias", "sg13_lv_pmos", "drain_da", "pg", "vdd"),
        D("xdut.xbias.x9", "kurib_bias", "sg13_lv_pmos", "ida", "vcp", "drain_da"),
    ]


def test_middle_paths_known_answer():
    found = headroom.middle_paths(circuit(), ["xdut.xbuffer_m", "xdut.xswitch_m"], ["xdut.xcore.x5", "xdut.xcore.x6"])
    assert found == {"xdut.xbuffer_m.xtail", "xdut.xbuffer_m.xsink", "xdut.xswitch_m.xpass",
                     "xdut.xcore.x5", "xdut.xcore.x6",
                     "xdut.xbias.x1", "xdut.xbias.x2", "xdut.xbias.x3", "xdut.xbias.x4"}


def test_middle_paths_in_either_order():
    devices = circuit()
    forward = headroom.middle_paths(devices, ["xdut.xbuffer_m", "xdut.xswitch_m"], ["xdut.xcore.x5"])
    backward = headroom.middle_paths(list(reversed(devices)), ["xdut.xswitch_m", "xdut.xbuffer_m"], ["xdut.xcore.x5"])
    assert forward == backward
    assert "xdut.xcore.x6" not in forward and "xdut.xbuffer_a.xtail" not in forward


def test_a_prefix_is_not_an_instance():
    # xdut.xbuffer names no instance of its own, and xbuffer_m must not pull in xbuffer_ma
    devices = circuit() + [D("xdut.xbuffer_ma.xtail", "kurib_buffer", "sg13_lv_nmos", "tail", "ibias", "vss")]
    found = headroom.middle_paths(devices, ["xdut.xbuffer_m"])
    assert "xdut.xbuffer_ma.xtail" not in found
    with pytest.raises(headroom.HeadroomError, match="no devices under xdut.xbuffer$"):
        headroom.middle_paths(devices, ["xdut.xbuffer"])


@pytest.mark.parametrize("instances, fingers, match", [
    ([], [], "no instances"),
    (["xdut.xbuffer_c"], [], "no devices under xdut.xbuffer_c"),
    (["xdut.xbuffer_m"], ["xdut.xcore.x99"], "no device xdut.xcore.x99"),
])
def test_middle_paths_with_unknown_parts_fail(instances, fingers, match):
    with pytest.raises(headroom.HeadroomError, match=match):
        headroom.middle_paths(circuit(), instances, fingers)


def test_bias_without_vcpm_fails():
    devices = [d for d in circuit() if d.gate != "vcpm"]
    with pytest.raises(headroom.HeadroomError, match="no device has its gate on vcpm"):
        headroom.middle_paths(devices, ["xdut.xbuffer_m"])
