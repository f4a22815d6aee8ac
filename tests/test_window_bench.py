import pytest

from test_ota_bench import BENCH, ROOT, check_bias, require, simulate, sizes, vcm_v

WINDOW = ROOT / "benches" / "window.sp"
WIDTH_MIN_V = 0.2


def test_window_bias_follows_the_sizes():
    check_bias(WINDOW)


def test_window_holds_vcm_at_tt(tmp_path):
    window = simulate(WINDOW, tmp_path)
    require(window, ("window_low1_v", "window_high1_v", "window_low2_v", "window_high2_v", "gm_ref1_us", "gm_ref2_us"),
            "window")
    bench = simulate(BENCH, tmp_path)
    require(bench, ("gm1_us", "gm2_us"), "ota")
    vcm = vcm_v(sizes())
    for ota in (1, 2):
        low, high = window[f"window_low{ota}_v"], window[f"window_high{ota}_v"]
        assert low < vcm < high, f"the window of OTA{ota}, {low:.3f} to {high:.3f} V, misses VCM {vcm} V"
        assert high - low >= WIDTH_MIN_V
        assert window[f"gm_ref{ota}_us"] == pytest.approx(bench[f"gm{ota}_us"], rel=0.03)
