import pytest

from benches import post
from flexsteer import measure as ms
from flexsteer import stimulus as st


def write_log(folder, dips, margin=0.1, node=0.8, below=0.5, drop=()):
    """Equal nodes and margins; bit k dips by dips[k] on the repeated down edge only."""
    lines = []
    for bit in range(10):
        for name in st.GLITCH_EDGES:
            dip = dips[bit] if name == "downagain" else 0.0
            values = {"node": node, "below": below, "lowest": node - dip}
            lines += [f"{name}{kind}{bit} = {value:.6e}" for kind, value in values.items() if (name, kind, bit) not in drop]
        lines.append(f"vdsat{bit} = {node - below - margin:.6e}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_least_margin_is_the_deepest_dip(tmp_path, post_figures):
    dips = [0.01 * bit for bit in range(10)]
    dips[5] = 0.13
    write_log(tmp_path, dips)
    result = post_figures(post.current_node_dips, tmp_path)
    assert result["dip5_mv"] == pytest.approx(130, abs=0.01)
    assert result["margin5_mv"] == pytest.approx(100, abs=0.01)
    assert result["dip_margin_mv"] == pytest.approx(-30, abs=0.01)


def test_dip_inside_margin_is_positive(tmp_path, post_figures):
    write_log(tmp_path, [0.04] * 10, margin=0.079)
    assert post_figures(post.current_node_dips, tmp_path)["dip_margin_mv"] == pytest.approx(39, abs=0.01)


def test_missing_measure_fails(tmp_path, post_figures):
    write_log(tmp_path, [0.04] * 10, drop={("downagain", "lowest", 7)})
    with pytest.raises(ms.MeasureError, match="downagainlowest7"):
        post_figures(post.current_node_dips, tmp_path)
