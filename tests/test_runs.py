import numpy as np
import pytest

from belpae import amam, raw, runs


def test_command_runs_each_value_of_a_parameter():
    words = runs.command("signoff/belpae.toml", ["pa"], "ss_hot", "build/amam/ss_hot",
                         {"vddpa": [1.1, 1.15], "temp": [-20]}, jobs=3)
    assert words[:4] == ["signoff", "sim", "signoff/belpae.toml", "pa"]
    assert words[words.index("--corner") + 1] == "ss_hot" and words[words.index("-j") + 1] == "3"
    ats = [words[k + 1] for k, word in enumerate(words) if word == "--at"]
    assert ats == ["vddpa=1.1,1.15", "temp=-20"]
    with pytest.raises(runs.RunsError, match="vddpa"):
        runs.command("c.toml", ["pa"], "tt", "out", {"vddpa": []})


def test_folders_of_one_corner_alone(tmp_path):
    for name in ["tt_vddpa_1.1", "tt_vddpa_1.3", "tt", "ttx", "ss_hot_vddpa_1.1"]:
        (tmp_path / "spec/pa" / name).mkdir(parents=True)
    found = [folder.name for folder in runs.folders(tmp_path, "pa", "tt")]
    assert found == ["tt", "tt_vddpa_1.1", "tt_vddpa_1.3"]
    with pytest.raises(runs.RunsError, match="ff_cold"):
        runs.folders(tmp_path, "pa", "ff_cold")


@pytest.mark.parametrize("first, last", [(1.1, 1.3), (1.3, 1.1)])
def test_the_last_definition_of_a_parameter_stands(tmp_path, first, last):
    (tmp_path / "run.sp").write_text(f"title\n.param vdd=1.2\n.param vddpa = {{vdd}}\n.param vddpa={first}\n"
                                     f".PARAM vddpa = {last}\n")
    assert runs.parameters(tmp_path) == {"vdd": 1.2, "vddpa": last}


def test_figures_of_a_log():
    text = "t10                 =  7.037156e-08\nrest_v = -2.9e-03 at=  2.7e-08\npairs[0] = 1.05\n# power = 3\n"
    assert runs.figures(text) == {"t10": 7.037156e-08, "rest_v": -2.9e-03}
    for garbled in ("pout_dbm = 11.46.5\n", "de_pct = nan\n"):
        with pytest.raises(runs.RunsError, match="pout_dbm|de_pct"):
            runs.figures(garbled)


def test_a_figure_missing_from_the_logs_fails(tmp_path):
    (tmp_path / "run.log").write_text("pout_dbm = 12.1\n")
    (tmp_path / "post.log").write_text("de_pct = 51.8\n")
    assert runs.printed(tmp_path, ["pout_dbm", "de_pct"]) == {"pout_dbm": 12.1, "de_pct": 51.8}
    with pytest.raises(runs.RunsError, match="pae_pct"):
        runs.printed(tmp_path, ["pout_dbm", "pae_pct"])


def test_amam_reads_a_run_at_its_own_supply(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    raw.write(tmp_path / "pa.raw", {"time": time, "v(vddpa)": np.full_like(time, 1.15)})
    (tmp_path / "post.log").write_text("pout_dbm = 11.88\nde_pct = 52.1\npae_pct = 38.76\n")
    assert amam.measure(tmp_path, 1.15) == [1.15, 11.88, 52.1, 38.76]
    with pytest.raises(amam.AmamError, match="expected 1.2000"):
        amam.measure(tmp_path, 1.2)
