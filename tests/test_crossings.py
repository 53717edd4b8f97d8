import math

import pytest

from notalo import crossings, kit, lna

NAMED = kit.corners()


def key(spec):
    return (spec["process"], spec.get("res"), spec["vdd"], spec["temp"])


def test_twelve_crossings_and_no_named_corner():
    specs = crossings.conditions()
    assert len(specs) == len({spec["name"] for spec in specs}) == 12
    named = {(c["process"], c.get("res"), float(c["vdd"]), float(c["temp"])) for c in NAMED.values()}
    assert not {key(spec) for spec in specs} & named
    for wanted in [("ss", "low", 1.62, -40.0), ("ss", "high", 1.98, -40.0), ("ff", "low", 1.62, 85.0)]:
        assert wanted in {key(spec) for spec in specs}
    for process, other in (("ss", "low"), ("ff", "high")):
        found = {(spec["temp"], spec["vdd"]) for spec in specs if spec["process"] == process and spec["res"] == other}
        assert found == {(-40.0, 1.62), (-40.0, 1.98), (85.0, 1.62), (85.0, 1.98)}


def test_a_named_corner_is_left_out():
    named = {"slow": kit.condition("ss", "low", 1.62, -40, name="slow")}
    specs = crossings.conditions(named)
    assert len(specs) == 15 and ("ss", "low", 1.62, -40.0) not in {key(spec) for spec in specs}


ROWS = crossings.spec_rows()
AT_LOW = kit.condition("ss", "low", 1.62, -40)
AT_HIGH = kit.condition("ss", "low", 1.98, -40)


@pytest.mark.parametrize("figure, spec, limit", [
    ("rf.gain_step_db", AT_LOW, (8, 14, "dB")),
    ("rf.nf_hg_db", AT_LOW, (-math.inf, 4.5, "dB")),     # the stretch row gates nothing
    ("rf.s21_hg_min_db", AT_LOW, (10, math.inf, "dB")),  # the mismatch row is tt alone
    ("supply.vmid_v", AT_LOW, (0.7, 1.3, "V")),
    ("supply.vmid_v", AT_HIGH, None),                    # bounded at 1.62 V alone
    ("supply.idd_ma", AT_LOW, None),                     # bounded at tt alone
    ("rf.trim_code", AT_LOW, None),
])
def test_bounds_from_the_limits_file(figure, spec, limit):
    assert crossings.bounds(ROWS, figure, spec) == limit


def test_bounds_refuse_a_row_at_an_unknown_condition():
    rows = [{"figure": "rf.k_min", "min": 1, "at": {"cload": "1p"}}]
    with pytest.raises(KeyError, match="cload"):
        crossings.bounds(rows, "rf.k_min", AT_LOW)


def results_for(spec, **changes):
    figures = {"supply": {"idd_ma": 9.0, "vmid_v": 0.9, "settle_us": 1.0},
               "headroom": {"vds1_margin_v": 0.2, "m2_margin_v": 0.3, "m3_margin_v": 0.4, "mt_margin_v": 0.5},
               "rf": {"s21_hg_min_db": 17.0, "nf_hg_db": 3.9, "s11_max_db": -12.0, "gain_step_db": 12.0,
                      "k_min": 5.0, "trim_code": 3, "s21_untrimmed_min_db": 16.5},
               "iip3": {"iip3_lg_dbm": -6.0}}
    results = {(spec["name"], bench): (dict(found), None) for bench, found in figures.items()}
    results.update(changes)
    return results


def test_document_marks_misses_and_failures():
    spec = AT_LOW
    results = results_for(spec)
    results[(spec["name"], "rf")][0]["nf_hg_db"] = 4.6
    del results[(spec["name"], "supply")][0]["settle_us"]
    results[(spec["name"], "iip3")] = (None, "SpiceError: timestep too small")
    text, misses, failures = crossings.render([spec], results, ROWS, 2, None, "ngspice-45")

    lines = text.splitlines()
    assert lines[0] == crossings.FIRST_LINE
    assert "schematic view in every bench" in text
    assert [figure for _, figure, _, _ in misses] == ["nf_hg_db"]
    assert "| rf | nf_hg_db | 4.6 | at most 4.5 dB | **MISS** |" in text
    assert "| rf | gain_step_db | 12 | 8 to 14 dB | met |" in text
    assert "| iip3 | iip3_lg_dbm | failed | at least -8 dBm | **FAILED** |" in text
    assert "| supply | settle_us | failed | at most 5 us | **FAILED** |" in text
    assert [cause for _, _, cause in failures] == ["settle_us was not printed", "SpiceError: timestep too small"]
    assert sum(line.startswith("| ss, low passives") for line in lines) == 15


def test_document_names_an_extracted_core():
    text, misses, failures = crossings.render([AT_LOW], results_for(AT_LOW), ROWS, 2, kit.EXTRACTED_CORE,
                                              "ngspice-45")
    assert "EXTRACTED=1" in text and "build/extracted/notalo_core.spice" in text
    assert not misses and not failures and "No figure misses a limit." in text


def test_extracted_run_without_a_core_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(kit, "EXTRACTED_CORE", tmp_path / "notalo_core.spice")
    with pytest.raises(SystemExit, match="no extracted core"):
        crossings.main(["--extracted"])


# NAMED CORNERS

@pytest.mark.parametrize("figure, corner, limit", [
    ("supply.idd_ma", "tt", (-math.inf, 12, "mA")),   # the typical corner's own row
    ("supply.idd_ma", "ff_cold", None),
    ("supply.vmid_v", "ss_hot", (0.7, 1.3, "V")),     # 1.62 V
    ("supply.vmid_v", "tt", None),
    ("rf.s21_hg_min_db", "tt", (10, math.inf, "dB")),  # the mismatch row still gates nothing
    ("rf.nf_hg_db", "ss_hot", (-math.inf, 4.5, "dB")),
])
def test_bounds_at_a_named_corner(figure, corner, limit):
    assert crossings.bounds(ROWS, figure, kit.corner(corner)) == limit


def test_a_corner_row_needs_the_corner_itself():
    moved = dict(kit.corner("tt"), vdd=1.62)
    assert crossings.bounds(ROWS, "supply.idd_ma", moved) is None
    assert crossings.describe(moved) == "tt, typical passives, 27 C, 1.62 V"
    assert crossings.describe(kit.corner("ss_hot")) == "ss_hot (ss, high passives, 85 C, 1.62 V)"


# LIGHTER MIM CAPACITORS

def test_every_mim_scaled_and_nothing_else(cases):
    before = (cases / "mim_core.spice").read_text()
    after, count = crossings.lighter_mims(before)
    assert count == 3
    scale = math.sqrt(0.955)
    changed = {number for number, (old, new) in enumerate(zip(before.splitlines(), after.splitlines()))
               if old != new}
    assert len(after.splitlines()) == len(before.splitlines()) and changed == {3, 4, 6, 7}
    lines = after.splitlines()
    assert lines[3] == f"X1 MID__t4 VSS sky130_fd_pr__cap_mim_m3_1 l={30 * scale:.8g} w={30 * scale:.8g}"
    assert lines[4] == f"X2 RFIN__t5 LGA__t6 SKY130_FD_PR__CAP_MIM_M3_1 W={27.2 * scale:.8g} L={27.2 * scale:.8g}"
    assert lines[6:8] == [f"+ sky130_fd_pr__cap_mim_m3_1 l={25 * scale:.8g}", f"+ w={12.5 * scale:.8g}"]
    assert (25 * scale) * (12.5 * scale) / (25 * 12.5) == pytest.approx(0.955)


@pytest.mark.parametrize("name, reason", [
    ("mim_none.spice", "no sky130_fd_pr__cap_mim_m3_1"),
    ("mim_garbled.spice", "X2 has a garbled w"),
])
def test_lighter_mims_refuse(cases, name, reason):
    with pytest.raises(ValueError, match=reason):
        crossings.lighter_mims((cases / name).read_text())


def test_a_mim_without_its_length_is_refused():
    with pytest.raises(ValueError, match="one w and one l"):
        crossings.lighter_mims("X1 A B sky130_fd_pr__cap_mim_m3_1 w=30\n")


def test_failed_copy_fails_every_mim_run(cases, tmp_path):
    specs = crossings.mim_conditions()
    results, lighter, count = crossings.run_mims(specs, 1, cases / "mim_none.spice", folder=tmp_path)
    assert lighter is None and count == 0 and (tmp_path / "error.txt").is_file()
    assert sorted(results) == sorted((spec["name"], "rf") for spec in specs)
    assert all(found is None and "no sky130_fd_pr__cap_mim_m3_1" in error for found, error in results.values())


def test_document_judges_the_lighter_mims(tmp_path):
    specs = crossings.mim_conditions()
    results = {}
    for spec in specs:
        full = results_for(spec)
        results.update({key: value for key, value in full.items() if key[1] == "rf"})
    results[("ff_cold", "rf")][0]["trim_code"] = 7
    results[("tt", "rf")] = (None, "SpiceError: no convergence")
    lighter = tmp_path / "notalo_core.spice"
    text, misses, failures = crossings.render([AT_LOW], results_for(AT_LOW), ROWS, 2, kit.EXTRACTED_CORE,
                                              "ngspice-45", mims=(specs, results, lighter, 66))

    section = text.split("## Lighter MIM capacitors", 1)[1]
    assert f"`{lighter}`, with 66 MIM instances scaled" in section
    assert "| tt (tt, typical passives, 27 C, 1.80 V) | rf | trim_code | failed |" in section
    assert "| ff_cold (ff, low passives, -40 C, 1.98 V) | rf | trim_code | 7 | 1 to 6 | **MISS** |" in section
    assert "| ss_hot (ss, high passives, 85 C, 1.62 V) | rf | trim_code | 3 | 1 to 6 | met |" in section
    assert sum(line.startswith("| ") and "| rf |" in line for line in section.splitlines()) == 3 * 7
    assert "| supply |" not in section
    assert [(spec["name"], figure) for spec, figure, _, _ in misses] == [("ff_cold", "trim_code")]
    assert [(spec["name"], bench) for spec, bench, _ in failures] == [("tt", "rf")]
    assert "| rf | trim_code | 3 |  |  |" in text.split("## Lighter", 1)[0]  # crossings keep no code limit


def test_schematic_run_leaves_the_lighter_mims_out():
    text, _, _ = crossings.render([AT_LOW], results_for(AT_LOW), ROWS, 2, None, "ngspice-45")
    assert "so this run left them out" in text.split("## Lighter MIM capacitors", 1)[1]


def test_only_the_rf_runs_take_the_extraction(monkeypatch, tmp_path):
    core = tmp_path / "notalo_core.spice"
    core.write_text(".subckt notalo_core A\n.ends\n")
    taken = {}
    for bench in ("iip3_bench", "rf_bench", "headroom_bench"):
        monkeypatch.setattr(lna, bench, lambda setup, bench=bench: taken.setdefault(bench[:-6], setup))
    monkeypatch.setattr(lna, "run_deck", lambda setup, path: taken.setdefault("supply", setup))
    for bench in ("iip3", "rf", "headroom", "supply"):
        extracted = core if bench in crossings.ON_EXTRACTED else None
        crossings.run_bench(bench, kit.corner("tt"), tmp_path / bench, extracted, None)
    assert {bench: setup.wires for bench, setup in taken.items()} == \
        {"iip3": True, "rf": False, "headroom": True, "supply": True}
    assert all(str(kit.cell_file(kit.WIRED)) in taken[bench].netlist for bench in ("iip3", "headroom", "supply"))
    assert "notalo_wire" not in taken["rf"].netlist and str(core) in taken["rf"].netlist
