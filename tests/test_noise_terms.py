import numpy as np
import pytest

from breadthband.noise_terms import REST, TERMS, TermsError, device_terms, grouped


def record(source, devices, temp_c=27):
    """A .noise table at 7 and 7.5 GHz whose densities are the square roots of the given powers."""
    table = {"frequency": np.array([7e9, 7.5e9])}
    total = source + sum(devices.values())
    table["onoise_spectrum"] = np.sqrt(np.array([total, total]))
    for name, power in {"rsource": source, **devices}.items():
        table[f"onoise_{name}"] = np.sqrt(np.array([power, power]))
        table[f"onoise_{name}_thermal"] = table[f"onoise_{name}"]
    return table


def test_terms_at_27c_are_the_power_ratios():
    table = record(1e-18, {"n.xdut.xcore.xinput.xm1_1.nsg13_lv_nmos": 1.3e-18, "r.xdut.xld1.rskin": 0.2e-18})
    terms = device_terms(table, 27, 7.5e9)
    scale = 300.15 / 290
    assert terms["rsource"] == 1
    assert terms["n.xdut.xcore.xinput.xm1_1.nsg13_lv_nmos"] == pytest.approx(1.3 * scale)
    assert terms["r.xdut.xld1.rskin"] == pytest.approx(0.2 * scale)


def test_hot_record_is_rescaled_to_a_290_k_source():
    # the same powers at 85 C: each device's term grows by 358.15 / 290 against the source's
    table = record(1e-18, {"n.xdut.xcore.xoutput.xm2_1.nsg13_lv_nmos": 0.5e-18})
    terms = device_terms(table, 85, 7.5e9)
    assert terms["n.xdut.xcore.xoutput.xm2_1.nsg13_lv_nmos"] == pytest.approx(0.5 * 358.15 / 290)


def test_devices_fall_into_the_plans_terms():
    terms = {"rsource": 1.0, "n.xdut.xcore.xinput.xm1_1.nsg13_lv_nmos": 0.6,
             "n.xdut.xcore.xinput.xm1_2.nsg13_lv_nmos": 0.7, "r.xdut.xls1.rdc": 0.05,
             "n.xdut.xcore.xinput.xrp1.nr1": 0.1, "n.xdut.xcore.xoutput.xrd2.nr1": 0.04,
             "r.xdut.xld2.rskin": 0.02, "n.xdut.xcore.xbias1.xfilter.nr1": 0.003}
    sums = grouped(terms, TERMS["sg13g2"])
    assert sums["source"][0] == 1.0
    assert sums["M1"][0] == pytest.approx(1.3)
    assert sums["M1"][1] == [(pytest.approx(1.3), "n.xdut.xcore.xinput.xm1.nsg13_lv_nmos")]
    assert sums["drain pair and inductors"][0] == pytest.approx(0.15)
    assert sums["output stage"][0] == pytest.approx(0.06)
    assert sums[REST][0] == pytest.approx(0.003)


def test_refuses_a_record_without_the_source_or_the_tone():
    table = record(1e-18, {"r.xdut.xld1.rskin": 0.2e-18})
    del table["onoise_rsource_thermal"]
    with pytest.raises(TermsError, match="rsource"):
        device_terms(table, 27, 7.5e9)
    with pytest.raises(TermsError, match="no row near"):
        device_terms(record(1e-18, {"r.xdut.xld1.rskin": 0.2e-18}), 27, 4e9)


def test_refuses_parts_taken_for_devices():
    # a device whose total is missing leaves the terms short of the total noise
    table = record(1e-18, {"r.xdut.xld1.rskin": 0.2e-18})
    table["onoise_spectrum"] = np.sqrt(np.array([2e-18, 2e-18]))
    with pytest.raises(TermsError, match="add up"):
        device_terms(table, 27, 7.5e9)
