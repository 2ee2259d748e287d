import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import flow  # noqa: E402

# Two markers of one rule and one of another, as the kit's deck writes them.
DRC_REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>DRC Run Report at lane_ctrl</description>
 <original-file/>
 <generator/>
 <top-cell>lane_ctrl</top-cell>
 <tags>
 </tags>
 <categories>
  <category>
   <name>'M1.b'</name>
   <description>'M1.b : Min. Metal1 space = 0.18'</description>
   <categories>
   </categories>
  </category>
  <category>
   <name>'V1.a'</name>
   <description>'V1.a : Min. and max. Via1 width = 0.19'</description>
   <categories>
   </categories>
  </category>
 </categories>
 <cells>
  <cell>
   <name>lane_ctrl</name>
   <variant/>
   <layout-name/>
   <references>
   </references>
  </cell>
 </cells>
 <items>
  <item>
   <tags/>
   <category>'M1.b'</category>
   <cell>lane_ctrl</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <comment/>
   <image/>
   <values>
    <value>edge-pair: (10.2,4.1;10.2,4.6)|(10.35,4.6;10.35,4.1)</value>
   </values>
  </item>
  <item>
   <tags/>
   <category>'M1.b'</category>
   <cell>lane_ctrl</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <comment/>
   <image/>
   <values>
    <value>edge-pair: (20.2,4.1;20.2,4.6)|(20.35,4.6;20.35,4.1)</value>
   </values>
  </item>
  <item>
   <tags/>
   <category>'V1.a'</category>
   <cell>lane_ctrl</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <comment/>
   <image/>
   <values>
    <value>polygon: (1,1;1,1.2;1.2,1.2;1.2,1)</value>
   </values>
  </item>
 </items>
</report-database>
"""

REPORT = """Startpoint: calibration.count[2]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by wclk)
Endpoint: calibration.cmp_trim[4]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by wclk)
                                  0.8312   slack (MET)
worst slack max 0.8312
worst slack min 0.1275
sta finished
"""


def test_known_slack_lines():
    assert flow.worst_slack(REPORT, "max") == pytest.approx(0.8312)
    assert flow.worst_slack(REPORT, "min") == pytest.approx(0.1275)


def test_worst_of_several_in_both_orders():
    lower_first = "worst slack max -0.0421\nworst slack max 1.2000\n"
    lower_last = "worst slack max 1.2000\nworst slack max -0.0421\n"
    assert flow.worst_slack(lower_first, "max") == pytest.approx(-0.0421)
    assert flow.worst_slack(lower_last, "max") == pytest.approx(-0.0421)


def test_sides_kept_apart():
    text = "worst slack min -0.3000\nworst slack max 2.5000\n"
    assert flow.worst_slack(text, "max") == pytest.approx(2.5)
    assert flow.worst_slack(text, "min") == pytest.approx(-0.3)


@pytest.mark.parametrize("text", [
    "",
    "worst slack min 0.1275\n",
    "worst slack max INF\n",
    "worst slack max nan\n",
    "worst slack max 0.83 ns extra\n",
    "worst slack max\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(flow.BenchError):
        flow.worst_slack(text, "max")


def test_derates_required():
    flow.check_derates("set_timing_derate -early 0.95\nset_timing_derate -late 1.05\n")
    with pytest.raises(flow.BenchError):
        flow.check_derates("set_timing_derate -early 0.95\n")
    with pytest.raises(flow.BenchError):
        flow.check_derates("set_timing_derate -early 0.90\nset_timing_derate -late 1.10\n")


def test_drc_markers_counted(tmp_path):
    report = tmp_path / "lane_ctrl_main.lyrdb"
    report.write_text(DRC_REPORT)
    assert flow.drc_count(str(report)) == 3


def test_drc_report_missing_or_garbled(tmp_path):
    with pytest.raises(flow.BenchError):
        flow.drc_count(str(tmp_path / "none.lyrdb"))
    garbled = tmp_path / "garbled.lyrdb"
    garbled.write_text("<report-database><items><item>")
    with pytest.raises(flow.BenchError):
        flow.drc_count(str(garbled))
    other = tmp_path / "other.xml"
    other.write_text("<netlist><items/></netlist>")
    with pytest.raises(flow.BenchError):
        flow.drc_count(str(other))


def test_clean_drc_report_counts_zero(tmp_path):
    clean = tmp_path / "clean.lyrdb"
    clean.write_text("<report-database><categories/><cells/><items/></report-database>")
    assert flow.drc_count(str(clean)) == 0
    no_items = tmp_path / "no_items.lyrdb"
    no_items.write_text("<report-database><categories/><cells/></report-database>")
    with pytest.raises(flow.BenchError):
        flow.drc_count(str(no_items))


def test_missing_flow_results_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["flow.py", "--dir", str(tmp_path / "run"), "--results", str(tmp_path)])
    with pytest.raises(flow.BenchError, match="make flow"):
        flow.main()


def load_gl():
    import importlib.util
    path = os.path.join(os.path.dirname(__file__), "..", "..", "flow", "gl.py")
    spec = importlib.util.spec_from_file_location("flow_gl", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_routed_netlist_renamed(tmp_path):
    gl = load_gl()
    source = tmp_path / "6_final.v"
    source.write_text("module lane_ctrl (a, y);\n input a;\n output y;\n sg13g2_buf_1 b (.A(a), .X(y));\nendmodule\n")
    target = tmp_path / "routed.v"
    gl.routed_netlist(str(source), str(target))
    text = target.read_text()
    assert text.startswith("module lane_ctrl_routed (a, y);")
    assert "module lane_ctrl " not in text


@pytest.mark.parametrize("text", ["module other (a);\nendmodule\n",
                                  "module lane_ctrl (a);\nendmodule\nmodule lane_ctrl (b);\nendmodule\n"])
def test_routed_netlist_without_one_top_fails(tmp_path, text):
    gl = load_gl()
    source = tmp_path / "6_final.v"
    source.write_text(text)
    with pytest.raises(gl.logic.BenchError):
        gl.routed_netlist(str(source), str(tmp_path / "routed.v"))


def test_drc_reports_summed_and_newer_than_the_gds(tmp_path):
    results, drc_dir = tmp_path / "results", tmp_path / "drc"
    results.mkdir()
    drc_dir.mkdir()
    gds = results / "6_final.gds"
    gds.write_text("gds")
    (drc_dir / "lane_ctrl_main.lyrdb").write_text(DRC_REPORT)
    (drc_dir / "lane_ctrl_antenna.lyrdb").write_text("<report-database><items><item/></items></report-database>")
    old = os.path.getmtime(gds) - 100
    assert flow.read_drc(str(drc_dir), str(results)) == 4
    for f in drc_dir.iterdir():
        os.utime(f, (old, old))
    with pytest.raises(flow.BenchError):
        flow.read_drc(str(drc_dir), str(results))


def test_drc_without_reports_fails(tmp_path):
    results = tmp_path / "results"
    results.mkdir()
    (results / "6_final.gds").write_text("gds")
    with pytest.raises(flow.BenchError):
        flow.read_drc(str(tmp_path / "none"), str(results))
    (tmp_path / "empty").mkdir()
    with pytest.raises(flow.BenchError):
        flow.read_drc(str(tmp_path / "empty"), str(results))
    with pytest.raises(flow.BenchError):
        flow.read_drc(str(tmp_path / "empty"), str(tmp_path))
