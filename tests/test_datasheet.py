"""The datasheet's tables and plots, the inverse-pattern page and the energy bench's netlist."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import datasheet_plots  # noqa: E402
import datasheet_tables  # noqa: E402
import gen_energy  # noqa: E402
import inverse_report  # noqa: E402

CASES = ROOT / "tests" / "cases"


# figure tables

def table_text(table_md=CASES / "datasheet" / "run" / "spec" / "table.md"):
    return datasheet_tables.tables(CASES / "datasheet" / "run" / "spec" / "values.csv", table_md,
                                   [CASES / "datasheet" / "config.toml"])


def row_cells(text, start):
    line = next(line for line in text.splitlines() if line.startswith(f"| {start}"))
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_tables_take_the_worst_of_each_corner_by_the_limit():
    text = table_text()
    # a lower bound keeps the least, an upper bound the greatest, over the temperatures
    assert row_cells(text, "every corner")[3:5] == ["256", "255"]
    assert row_cells(text, "access at")[3:5] == ["2.5", "3.5"]
    # a two-sided bound keeps the value farthest from the middle of the band
    assert row_cells(text, "offset mean")[3:5] == ["1.5", "-2.5"]
    assert row_cells(text, "access at")[-1] == "extracted core"


def test_tables_put_a_value_without_corner_in_the_first_column():
    assert row_cells(table_text(), "array area")[3] == "1991"
    assert row_cells(table_text(), "array area")[-1] == "layout"


def test_tables_print_a_group_note_under_its_table(monkeypatch):
    monkeypatch.setitem(datasheet_tables.NOTES, "Area", "What the area row leaves out.")
    text = table_text()
    lines = text.splitlines()
    last = max(i for i, line in enumerate(lines) if line.startswith("| array area"))
    assert lines[last + 1:last + 3] == ["", "What the area row leaves out."]
    assert "Supply current" not in text  # a group without rows prints neither table nor note


def test_tables_fail_on_a_garbled_table_or_missing_values(tmp_path):
    with pytest.raises(datasheet_tables.TableError):
        table_text(CASES / "datasheet" / "table_garbled.md")
    with pytest.raises(OSError):
        datasheet_tables.tables(tmp_path / "values.csv", CASES / "datasheet" / "run" / "spec" / "table.md",
                                [CASES / "datasheet" / "config.toml"])


def test_splice_replaces_only_the_marked_part():
    page = f"head\n{datasheet_tables.BEGIN}\nold\n{datasheet_tables.END}\ntail\n"
    out = datasheet_tables.splice(page, "new", "made by run X")
    assert out.startswith("head\n") and out.endswith("tail\n")
    assert "old" not in out and "new" in out and "made by run X" in out
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.splice("no markers", "new", "x")


# plots' inputs

def test_plot_figures_read_numbers_and_fail_on_missing_or_empty_logs(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("t_access_ns = 2.5e+00\nnoise = text\nbit_fail_1v08_log10 = -14.8\n")
    values = datasheet_plots.figures(log)
    assert values == {"t_access_ns": 2.5, "bit_fail_1v08_log10": -14.8}
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.figures(tmp_path / "none.log")
    log.write_text("garbled\n")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.figures(log)
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.need({"a": 1.0}, "t_access_ns", log)


def test_min_cdf_of_two_margins_matches_the_counted_share():
    rng = np.random.default_rng(7)
    first = rng.normal(0.15, 0.01, 4000)
    second = rng.normal(0.17, 0.01, 4000)
    grid = np.array([0.14, 0.15, 0.16])
    counted = [np.mean(np.minimum(first, second) < t) for t in grid]
    assert np.allclose(datasheet_plots.min_cdf(first, second, grid), counted, atol=0.02)


# inverse pattern page

def test_inverse_page_records_every_corner_and_its_failures(tmp_path):
    text, failed = inverse_report.page(CASES / "inverse" / "run", 1)
    assert failed == 2
    assert "| tt_1v20_27C | 256 | 256 | 512 | -12 | all correct |" in text
    assert "| sf_1v08_m40C | 255 | 256 | 512 | -12 | bits or preset short |" in text
    ss = next(line for line in text.splitlines() if line.startswith("| ss_1v08_m40C"))
    assert "no bits_correct" in ss and "simulation aborted" in ss
    assert "status 1" in text


def test_inverse_page_fails_where_no_run_was_made(tmp_path):
    text, failed = inverse_report.page(tmp_path, 0)
    assert failed == 5 and text.count("no run log") == 5


# energy netlist

def test_energy_netlist_puts_every_block_on_its_own_supply():
    top = "\n".join(gen_energy.top_energy((ROOT / "spice" / "flare_bank.spice").read_text()))
    core = "\n".join(gen_energy.core_energy((ROOT / "spice" / "fb_core.spice").read_text()))
    ctrl = "\n".join(gen_energy.ctrl_energy((ROOT / "spice" / "fb_ctrl.spice").read_text()))
    for text in (top, core):
        assert not any(" VDD " in f" {line} " for line in text.split("\n")[1:-1])
    assert " VDDC VDDI VSS fb_ctrl_energy" in top
    assert " VDDA VDDR VSS fb_core_energy" in top
    core_body = core.split("\n")[1:-1]
    assert [l for l in core_body if l.startswith("Xdec ")][0].split()[-3:] == ["VDDR", "VSS", "fb_rowdec"]
    slices = [l for l in core_body if l.startswith(("Xcol", "Xrep", "Xarr"))]
    assert len(slices) == 18 and all(" VDDA VSS " in f"{l} " for l in slices)
    receivers = [l for l in ctrl.split("\n") if l.split()[:1] and l.split()[0] in gen_energy.RECEIVERS]
    assert len(receivers) == 24 and all(" VDDI VSS " in l for l in receivers)
    # the rest of fb_ctrl stays on VDD
    assert any(l.startswith("Xtim ") and " VDD VSS " in l for l in ctrl.split("\n"))


def test_energy_netlist_fails_on_an_instance_of_no_block():
    text = (ROOT / "spice" / "fb_core.spice").read_text().replace(
        "Xcol0 ", "Xextra BL0 BLB0 PCHB VDD fb_precharge\nXcol0 ", 1)
    with pytest.raises(ValueError):
        gen_energy.core_energy(text)


# inverse pattern deck

def test_inverse_deck_presets_the_checkerboard_and_writes_its_inverse():
    import gen_decks
    assert gen_decks.inverse_checkerboard(0) == 0x5555
    assert gen_decks.inverse_checkerboard(1) == 0xAAAA
    text = (ROOT / "benches" / "inverse.sp").read_text()
    # word 0 holds the checkerboard 0xAAAA before the writes: bit 1 high, bit 0 low
    assert ".ic v(xdut.xcore.xarr.xr0c1_q)={vdd} v(xdut.xcore.xarr.xr0c1_qb)=0" in text
    assert ".ic v(xdut.xcore.xarr.xr0c0_q)=0 v(xdut.xcore.xarr.xr0c0_qb)={vdd}" in text
    # and reads back 0x5555 from word 0, 0xAAAA from word 1
    assert "meas tran q0_c17 find v(q0)" in text
    assert "let bits_correct = bits_correct + (q0_c17 gt vhalf)" in text
    assert "let bits_correct = bits_correct + (q0_c18 lt vhalf)" in text
