# ---------------------------------------------------------------------------
# test_standby_breakdown.py  -  split of the standby current by block
# ---------------------------------------------------------------------------

import pytest

from meas import standby_breakdown as breakdown
from meas.standby_breakdown import BreakdownError

COLUMN_PORTS = "WWL0 RWL0 PRE_N WCLK PU_N RCLK D Q VDD VDDA VSS"


def extraction(cells=16, precharge=1, extra=""):
    """A column extraction of the right shape: eight devices a cell."""
    lines = [f".subckt column {COLUMN_PORTS}"]
    number = 0
    for row in range(cells):
        for device in ("xcell{0}_q WWL0 wbl VSS", "wblb WWL0 xcell{0}_qb VSS",
                       "VDDA xcell{0}_qb xcell{0}_q VDDA", "xcell{0}_qb xcell{0}_q VDDA VDDA",
                       "VSS xcell{0}_qb xcell{0}_q VSS", "xcell{0}_qb xcell{0}_q VSS VSS",
                       "xcell{0}_rx RWL0 rbl VSS", "VSS xcell{0}_qb xcell{0}_rx VSS"):
            lines.append(f"X{number} {device.format(row)} sg13_lv_nmos w=0.2u l=0.13u")
            number += 1
    for _ in range(precharge):
        lines.append(f"X{number} rbl PRE_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u")
        number += 1
    lines += [f"X{number} xsense_sn rbl VDD VDD sg13_lv_pmos w=1u l=0.13u",
              f"X{number + 1} VDD xsense_sn rbl VDD sg13_lv_pmos w=0.15u l=1u",
              f"X{number + 2} wbl PU_N VDD VDD sg13_lv_pmos w=0.4u l=0.13u",
              f"X{number + 3} xwrite_foot D wblb VSS sg13_lv_nmos w=0.6u l=0.13u",
              "Cw0 D VDD 1e-16"]
    if extra:
        lines.append(extra)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def split_devices(text):
    cards = breakdown.column_split(text)
    return {card.split()[0]: card.split()[1:5] for card in cards if card.startswith("X")}


def test_devices_go_to_their_blocks():
    devices = split_devices(extraction())
    assert devices["X128"] == ["rbl_pre", "PRE_N", "VDD_PRE", "VDD_PRE"]
    assert devices["X129"] == ["xsense_sn", "rbl_sense", "VDD_SENSE", "VDD_SENSE"]
    assert devices["X130"] == ["VDD_SENSE", "xsense_sn", "rbl_sense", "VDD_SENSE"]
    assert devices["X131"] == ["wbl", "PU_N", "VDD_WRITE", "VDD_WRITE"]
    assert devices["X132"] == ["xwrite_foot", "D", "wblb", "VSS"]
    assert devices["X0"] == ["xcell0_q", "WWL0", "wbl_cell", "VSS"]
    assert devices["X1"] == ["wblb_cell", "WWL0", "xcell0_qb", "VSS"]
    assert devices["X6"] == ["xcell0_rx", "RWL0", "rbl_cell", "VSS"]


def test_bitline_sources_point_into_the_cells():
    cards = breakdown.column_split(extraction())
    assert "vcell_rbl rbl rbl_cell 0" in cards
    assert "vpre_rbl rbl_pre rbl 0" in cards
    assert "vcell_wblb wblb wblb_cell 0" in cards
    assert cards[0].endswith("VDD_PRE VDD_SENSE VDD_WRITE VDDA VSS")


def test_missing_cells_or_precharge_fail():
    with pytest.raises(BreakdownError):
        breakdown.column_split(extraction(cells=15))
    with pytest.raises(BreakdownError):
        breakdown.column_split(extraction(precharge=2))


def test_device_of_no_block_fails():
    with pytest.raises(BreakdownError):
        breakdown.column_split(extraction(extra="X999 VDD RCLK nowhere VDD sg13_lv_pmos w=1u l=0.13u"))


def test_cell_device_on_vdd_fails():
    with pytest.raises(BreakdownError):
        breakdown.column_split(extraction(extra="X999 VDD xcell3_q xcell3_qb VDD sg13_lv_pmos w=1u l=0.13u"))


def test_wl_driver_paths_apart():
    text = (".subckt wl_driver SEL RCLK WCLK RWL WWL VWL VDD VSS\n"
            "XMRIP RWL RN VDD VDD sg13_lv_pmos w=3u l=0.13u\n"
            "XMWIP WWL WN VWL VDD sg13_lv_pmos w=3u l=0.13u\n.ends\n")
    cards = breakdown.wl_driver_split(text)
    assert cards[1] == "XMRIP RWL RN VDD_RWL VDD_RWL sg13_lv_pmos w=3u l=0.13u"
    assert cards[2] == "XMWIP WWL WN VWL VDD_WWL sg13_lv_pmos w=3u l=0.13u"
    with pytest.raises(BreakdownError):
        breakdown.wl_driver_split(text.replace("XMWIP", "XMXIP"))


CURRENTS = {"vdd_mux": 1e-9, "vdd_latch": 2e-9, "vdd_clock": 3e-9, "vdd_decoder": 4e-9,
            "vdd_rwl": 5e-9, "vdd_wwl": 6e-9, "vdd_pre": 70e-9, "vdd_sense": 80e-9,
            "vdd_write": 90e-9, "vpre_rbl": 60e-9, "vsense_rbl": 5e-9, "vcell_rbl": 65e-9,
            "vcell_wbl": 20e-9, "vcell_wblb": 30e-9, "vdda": 100e-9, "vwl": 7e-9}


def test_block_currents_known_answer():
    blocks, pins = breakdown.block_currents(CURRENTS)
    assert blocks["precharge, own"] == pytest.approx(10e-9)
    assert blocks["sense latch, own"] == pytest.approx(75e-9)
    assert blocks["write driver, own"] == pytest.approx(40e-9)
    assert blocks["bit cells, write bitlines"] == pytest.approx(50e-9)
    assert pins["VDD"] == pytest.approx(261e-9)
    assert sum(blocks.values()) == pytest.approx(pins["VDD"] + pins["VDDA"] + pins["VWL"])


def test_swapped_bitline_sign_moves_the_split():
    swapped = dict(CURRENTS, vpre_rbl=-60e-9)
    blocks, _ = breakdown.block_currents(swapped)
    assert blocks["precharge, own"] == pytest.approx(130e-9)


def test_post_log_without_breakdown_fails(tmp_path):
    (tmp_path / "post.log").write_text("idd_na = 34.2\nleakage_per_bit_na = garbled\n")
    with pytest.raises(BreakdownError):
        breakdown.read_figures(tmp_path)
    with pytest.raises(BreakdownError):
        breakdown.read_figures(tmp_path / "missing")
