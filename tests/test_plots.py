from redvane import plots


def test_plots_fail_on_a_missing_run(tmp_path, capsys):
    assert plots.main([str(tmp_path / "none"), str(tmp_path / "none")]) == 1
    assert "missing" in capsys.readouterr().err


def test_delay_plot_fails_without_its_rows(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nipk_trimmed,typical,10.0,mA,schematic\n")
    try:
        plots.delay_mismatch(tmp_path, "test")
    except plots.measure.MeasurementError:
        return
    raise AssertionError("a run without delay rows drew a plot")
