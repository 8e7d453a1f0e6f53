import pytest

from itera import IteraError, budget

TIMES = """cells core             wall 1.34 s  cpu 2.51+0.34 s
char typ it_fa21 A-rise                  wall 134.16 s  cpu 133.68 s
char typ core total                      wall 144.51 s  cpu 962.69 s
pytest                 wall 108.27 s  cpu 106.34+4.73 s
bench energy typ_1p20V_25C               wall 104.22 s  cpu 232.40 s
signoff run itera        wall 120.00 s  cpu 600.00+60.00 s
"""


def test_jobs_give_way_to_their_run_total(tmp_path):
    path = tmp_path / "times.txt"
    path.write_text(TIMES)
    rows = budget.read(path)
    assert rows[0] == ("cells core", 1.34, pytest.approx(2.85))
    assert [label for label, _, _ in budget.steps(rows)] == ["cells core", "char typ core total", "pytest",
                                                              "bench energy typ_1p20V_25C", "signoff run itera"]
    lines = budget.table(rows).splitlines()
    assert lines[3] == "| char typ core total | 145 s | 16.0 min |"
    assert lines[5] == "| bench energy typ_1p20V_25C | 104 s | 3.9 min |"
    # the bench's time lies inside signoff's, so the sum leaves it out
    assert lines[-1] == "| all steps, benches inside signoff counted once | 374 s | 28.9 min |"


@pytest.mark.parametrize("line, words", [("pytest wall 108.27 s", "line 1 is not 'LABEL wall N s cpu N"),
                                         ("pytest wall x s  cpu 1 s", "line 1 is not"),
                                         ("", "holds no timed step")])
def test_a_garbled_or_empty_file_fails(tmp_path, line, words):
    path = tmp_path / "times.txt"
    path.write_text(line + "\n")
    with pytest.raises(IteraError, match=words):
        budget.read(path)


def test_a_missing_file_fails_in_one_line(tmp_path, capsys):
    assert budget.main([str(tmp_path / "none.txt")]) == 1
    assert capsys.readouterr().err.startswith("itera: cannot read ")
