"""The CI budget gate (dovetail.cibudget): just inside the CPU limit passes, just past it fails, on the user and
the sys share alike; wall time is reported, not gated."""
import pytest

from dovetail import cibudget as cb

LIM_S = cb.CPU_LIMIT_MIN * 60


@pytest.mark.parametrize("user,sys_,ok", [(LIM_S * 0.9999, 0.0, True), (LIM_S * 1.0001, 0.0, False),
                                          (LIM_S * 0.5, LIM_S * 0.4999, True), (LIM_S * 0.5, LIM_S * 0.5001, False),
                                          (0.0, LIM_S * 1.0001, False)])
def test_cpu_gate_just_past(user, sys_, ok):
    got, text = cb.verdict(user, sys_, 3000.0)
    assert got is ok and ("PASS" if ok else "FAIL") in text


def test_main_exit_and_wall_reported(capsys):
    assert cb.main([str(LIM_S * 0.9), "0", "7200"]) == 0
    assert "wall 120.0 min" in capsys.readouterr().out
    assert cb.main([str(LIM_S * 1.1), "0", "60"]) == 1
    assert cb.main(["x"]) == 2
