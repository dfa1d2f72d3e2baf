import json
import re

import pytest

from ipolate.kit import Kit
from ipolate.study.claims import (FIELDS, Claim, ClaimError, bound, choose, claim_everything, claims_text,
                                  class_name, class_worst_text, classes, gate, pending_key, pending_rows, read_claims,
                                  summarise, write_claims)
from ipolate.study.errors import TREE_BANDS, worst
from ipolate.study.treerun import (PLAYBACK, QUANTITIES, TreeFigure, TreeResult, TreeRunError, arc_key, figures,
                                   largest_playback_difference, playback_misses, sink_net)
from ipolate.timing import nets

PS = 1e-12
ARC = "buf_8 A rise to X rise"
OTHER_ARC = "xnor2_1 B fall to Y rise"
CORNER = "tt_025C_1v80"
HEADING = ",".join(FIELDS)


MIDDLES = {"up to 1": 0.5, "1 to 5": 2.0, "5 to 20": 10.0}


def figure(value_ps, reference_ps, pin="sink", quantity="delay", band="up to 1", set_name="gate", arc=ARC,
           tree="t-1", label="s1", method=PLAYBACK, multiple=None):
    value = None if value_ps is None else value_ps * PS
    return TreeFigure(0, arc, method, pin, quantity, band, value, reference_ps * PS, tree, label, set_name, CORNER,
                      MIDDLES[band] if multiple is None else multiple)


def claim(pin="sink", quantity="delay", band="up to 1", arc=ARC, model="ramp"):
    return Claim(model, CORNER, arc, pin, quantity, band)


# BOUND

def test_bound_is_5_percent_or_2_ps_the_larger():
    assert bound(100 * PS) == pytest.approx(5 * PS, rel=1e-12)
    assert bound(-100 * PS) == pytest.approx(5 * PS, rel=1e-12)
    assert bound(10 * PS) == pytest.approx(2 * PS, rel=1e-12)


# THE GATE

@pytest.mark.parametrize("value_ps, reference_ps, missed", [
    (104.99, 100.0, False), (105.01, 100.0, True),           # 5% of 100 ps is the larger, above
    (95.01, 100.0, False), (94.99, 100.0, True),             # and below
    (11.99, 10.0, False), (12.01, 10.0, True),               # 2 ps is the larger against 10 ps, above
    (8.01, 10.0, False), (7.99, 10.0, True),                 # and below
])
def test_a_claimed_figure_misses_just_past_5_percent_or_2_ps(value_ps, reference_ps, missed):
    misses, judged = gate([claim()], [figure(value_ps, reference_ps)])
    assert judged == 1 and bool(misses) is missed


def test_a_miss_names_the_tree_the_pin_and_the_error():
    [(found, text)] = gate([claim()], [figure(106.0, 100.0, tree="t-4", label="s3")])[0]
    assert found == claim()
    assert "sink delay up to 1: tree t-4 s3 +6.00%, +6.000 ps against ngspice 100.000 ps" in text


def test_a_claimed_figure_with_no_value_misses():
    [(_, text)] = gate([claim()], [figure(None, 100.0)])[0]
    assert "no figure against ngspice" in text


def test_a_claimed_figure_that_is_not_a_number_misses():
    misses, _ = gate([claim()], [figure(float("nan"), 100.0)])
    assert misses


def test_the_gate_refuses_development_figures():
    with pytest.raises(ClaimError, match="gate set alone, and the figures hold development, gate"):
        gate([claim()], [figure(100.0, 100.0), figure(100.0, 100.0, set_name="development")])


def test_a_gate_of_no_claim_on_the_figures_fails():
    with pytest.raises(ClaimError, match="judged no figure"):
        gate([claim(arc=OTHER_ARC)], [figure(100.0, 100.0)])
    with pytest.raises(ClaimError, match="judged no figure"):
        gate([], [figure(100.0, 100.0)])


def test_a_claimed_class_with_no_gate_figure_is_a_miss():
    misses, judged = gate([claim(), claim(band="5 to 20")], [figure(100.0, 100.0)])
    assert judged == 1
    assert [(found, text.endswith("claimed, but the gate set holds no figure of it")) for found, text in misses] == \
        [(claim(band="5 to 20"), True)]


def test_claims_of_an_arc_the_figures_lack_are_left_unjudged():
    misses, judged = gate([claim(), claim(arc=OTHER_ARC)], [figure(100.0, 100.0)])
    assert (misses, judged) == ([], 1)


def test_on_the_whole_gate_set_a_claim_of_an_arc_it_lacks_is_a_miss():
    misses, judged = gate([claim(), claim(arc=OTHER_ARC)], [figure(100.0, 100.0)], whole=True)
    assert judged == 1
    [(found, text)] = misses
    assert found == claim(arc=OTHER_ARC) and "that the gate set does not hold" in text


def test_a_reference_that_is_not_a_number_fails():
    with pytest.raises(ClaimError, match="the ngspice reference is not a number"):
        gate([claim()], [figure(100.0, float("nan"))])


# CHOICE

@pytest.mark.parametrize("value_ps, reference_ps, claimed", [
    (102.49, 100.0, True), (102.51, 100.0, False),            # half of 5 ps
    (97.51, 100.0, True), (97.49, 100.0, False),
    (10.99, 10.0, True), (11.01, 10.0, False),                # half of 2 ps
    (9.01, 10.0, True), (8.99, 10.0, False),
])
def test_a_class_is_claimed_just_inside_half_the_bound(value_ps, reference_ps, claimed):
    chosen = choose([figure(value_ps, reference_ps, set_name="development")], "ramp")
    assert chosen == ([claim()] if claimed else [])


@pytest.mark.parametrize("multiple, claimed", [(2.0, False), (2.01, True), (1.5, False)])
def test_a_figure_of_the_band_above_within_twice_its_top_edge_counts(multiple, claimed):
    found = [figure(100.0, 100.0, set_name="development"),
             figure(103.0, 100.0, band="1 to 5", set_name="development", tree="t-2", multiple=multiple)]
    assert (claim() in choose(found, "ramp")) is claimed


def test_a_figure_two_bands_above_never_counts():
    found = [figure(100.0, 100.0, set_name="development"),
             figure(120.0, 100.0, band="5 to 20", set_name="development", tree="t-2", multiple=6.0)]
    assert claim() in choose(found, "ramp")


def test_the_top_band_counts_its_own_figures_alone():
    found = [figure(100.0, 100.0, band="5 to 20", set_name="development", multiple=19.9)]
    assert choose(found, "ramp") == [claim(band="5 to 20")]


@pytest.mark.parametrize("values_ps", [(100.0, 102.6), (102.6, 100.0)])
def test_one_figure_past_half_the_bound_leaves_the_class_unclaimed(values_ps):
    found = [figure(value, 100.0, set_name="development", tree=f"t-{number}") for number, value in
             enumerate(values_ps, 1)]
    found.append(figure(100.0, 100.0, quantity="slew", set_name="development"))
    assert choose(found, "ramp") == [claim(quantity="slew")]


def test_a_class_with_a_missing_value_is_not_claimed():
    found = [figure(100.0, 100.0, set_name="development"), figure(None, 100.0, set_name="development", tree="t-2")]
    assert choose(found, "ramp") == []


def test_choice_refuses_gate_figures():
    with pytest.raises(ClaimError, match="development set alone, and the figures hold gate"):
        choose([figure(100.0, 100.0)], "ramp")


def test_choice_takes_only_the_models_method():
    found = [figure(100.0, 100.0, set_name="development", method="lookup own")]
    assert choose(found, "ramp") == []


# WORST OF A CLASS

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_of_a_class_is_the_largest_size_in_either_order(order):
    items = [figure(94.0, 100.0, tree="t-1"), figure(104.0, 100.0, tree="t-2")]
    items = [items[number] for number in order]
    assert worst(items).tree == "t-1"
    assert class_worst_text(items) == "-6.0% (-6.00 ps, t-1 s1)"


def test_the_worst_of_a_class_passes_over_a_missing_value():
    assert class_worst_text([figure(None, 100.0, tree="t-1"), figure(103.0, 100.0, tree="t-2")]).endswith("t-2 s1)")
    assert class_worst_text([figure(None, 100.0)]) == "no figure"


def test_summary_counts_the_figures_past_the_bound():
    found = [figure(106.0, 100.0, tree="t-1"), figure(97.0, 100.0, tree="t-2"), figure(None, 100.0, tree="t-3")]
    [row] = [row for row in summarise(found, [PLAYBACK]) if (row.pin, row.quantity, row.band) ==
             ("sink", "delay", "up to 1")]
    assert (row.count, row.beyond, row.worst.tree) == (2, 1, "t-1")
    assert row.largest == pytest.approx(6 * PS, rel=1e-9)


# PENDING ROWS

def every_class(arc, value_ps=103.0):
    return [figure(value_ps, 100.0, pin=pin, quantity=quantity, band=band, arc=arc)
            for pin, quantity, band in classes()]


def test_pending_rows_list_the_unclaimed_classes_of_an_arc_with_their_worst():
    found = every_class(ARC) + every_class(OTHER_ARC) + [figure(91.0, 100.0, band="1 to 5", tree="t-9")]
    claims = [claim(*key) for key in classes() if key[0] == "driver"]
    claims += [claim(*key, arc=OTHER_ARC) for key in classes()]
    [(key, reason)] = pending_rows(claims, found, "run-7", [2], "ramp")

    assert key == pending_key("ramp", CORNER, ARC) == "release2:driver-model:ramp/tt_025C_1v80/buf_8-A-rise-X-rise"
    assert reason.startswith("unclaimed, worst on the gate set (seed 2, run run-7): ")
    parts = reason.split(": ", 1)[1].split("; ")
    assert [part.rsplit(" ", 5)[0] for part in parts] == \
        [class_name("sink", quantity, band) for quantity in QUANTITIES for band in TREE_BANDS]
    assert "sink delay 1 to 5 -9.0% (-9.00 ps, t-9 s1)" in parts


def test_pending_rows_refuse_development_figures():
    with pytest.raises(ClaimError, match="worst error on the gate set"):
        pending_rows([], [figure(100.0, 100.0, set_name="development")], "run-7", [2], "ramp")


def test_no_pending_row_for_an_arc_of_every_class_claimed():
    claims = [claim(*key) for key in classes()]
    assert pending_rows(claims, every_class(ARC), "run-7", [2], "ramp") == []


def test_a_claim_left_out_after_the_gate_is_marked_in_its_row():
    claims = [claim(*key) for key in classes() if key != ("sink", "slew", "1 to 5")]
    left_out = [claim("sink", "slew", "1 to 5")]
    [(_, reason)] = pending_rows(claims, every_class(ARC), "run-7", [2], "ramp", left_out=left_out)
    assert reason.endswith(": sink slew 1 to 5 +3.0% (+3.00 ps, t-1 s1) (claimed, missed the gate, left out)")


def test_claims_of_another_model_leave_the_classes_pending():
    claims = [claim(*key, model="other") for key in classes()]
    [(_, reason)] = pending_rows(claims, every_class(ARC), "run-7", [2], "ramp")
    assert reason.count("; ") == len(classes()) - 1


# A MODEL WITH NO WIRE

def lumped_result(band, number):
    """The lumped lookup gives every sink the driver pin's figures, where ngspice sees the wire."""
    ngspice = {("driver", "delay"): 100 * PS, ("driver", "slew"): 80 * PS, ("s1", "delay"): 120 * PS,
               ("s1", "slew"): 110 * PS, ("s2", "delay"): 140 * PS, ("s2", "slew"): 150 * PS}
    lookup = {(label, quantity): ngspice[("driver", quantity)] for label, quantity in ngspice}
    return TreeResult(f"t-{number}", "gate", CORNER, ARC, band, 2.0, 0.1, 0, ["driver", "s1", "s2"], "s2",
                      {"ngspice": ngspice, "lookup own": lookup})


def test_the_lumped_lookup_claimed_everywhere_fails_on_every_sink_class():
    found = figures([lumped_result(band, number) for number, band in enumerate(TREE_BANDS, 1)], ["lookup own"])
    claims = claim_everything("lumped", found, "lookup own")
    misses, judged = gate(claims, found, {"lumped": "lookup own"})

    assert len(claims) == len(classes()) and judged == 3 * 3 * 2
    assert {found.class_key for found, _ in misses} == {key for key in classes() if key[0] == "sink"}


# CLAIMS FILE

def claims_file(tmp_path, *rows):
    path = tmp_path / "claims.csv"
    path.write_text("\n".join(["# chosen on the development set", HEADING, *rows]) + "\n")
    return path


def test_written_claims_read_back_equal(tmp_path):
    claims = [claim(band="5 to 20"), claim(pin="driver", quantity="slew"), claim(arc=OTHER_ARC)]
    path = write_claims(claims, tmp_path / "claims.csv", "chosen on seed 1")
    assert sorted(read_claims(path), key=str) == sorted(claims, key=str)
    assert path.read_text().startswith(f"# chosen on seed 1\n{HEADING}\n")


def test_a_file_of_no_claim_reads_as_none(tmp_path):
    assert read_claims(claims_file(tmp_path)) == []


def test_a_missing_claims_file_fails(tmp_path):
    with pytest.raises(ClaimError, match="claims.csv is missing"):
        read_claims(tmp_path / "claims.csv")


def test_a_wrong_heading_fails(tmp_path):
    path = tmp_path / "claims.csv"
    path.write_text("model,corner,arc,pin,quantity\n")
    with pytest.raises(ClaimError, match="line 1: the heading must be"):
        read_claims(path)


def test_a_file_of_comments_alone_fails(tmp_path):
    path = tmp_path / "claims.csv"
    path.write_text("# nothing\n")
    with pytest.raises(ClaimError, match="no heading"):
        read_claims(path)


@pytest.mark.parametrize("row, problem", [
    (f"lumped,{CORNER},{ARC},sink,delay,up to 1", "model 'lumped'"),
    (f"ramp,{CORNER},{ARC},far,delay,up to 1", "pin 'far'"),
    (f"ramp,{CORNER},{ARC},sink,power,up to 1", "quantity 'power'"),
    (f"ramp,{CORNER},{ARC},sink,delay,up to 5", "band 'up to 5'"),
    (f"ramp,{CORNER},{ARC},sink,delay", "5 fields where the heading has 6"),
    (f"ramp,{CORNER},{ARC},sink,delay,up to 1,extra", "7 fields where the heading has 6"),
])
def test_a_garbled_claim_fails_with_its_line(tmp_path, row, problem):
    path = claims_file(tmp_path, row)
    with pytest.raises(ClaimError, match=re.escape(f"{path} line 3: {problem}")):
        read_claims(path)


@pytest.mark.parametrize("row", [f"ramp,,{ARC},sink,delay,up to 1", f"ramp,{CORNER},,sink,delay,up to 1"])
def test_a_claim_of_no_corner_or_arc_fails(tmp_path, row):
    with pytest.raises(ClaimError, match="line 3"):
        read_claims(claims_file(tmp_path, row))


def test_a_claim_listed_twice_fails(tmp_path):
    row = f"ramp,{CORNER},{ARC},sink,delay,up to 1"
    with pytest.raises(ClaimError, match="line 4: the claim is listed twice"):
        read_claims(claims_file(tmp_path, row, row))


def test_claims_text_lists_bands_in_their_order():
    text = claims_text([claim(band=band) for band in reversed(TREE_BANDS)], "note")
    assert [line.rsplit(",", 1)[1] for line in text.splitlines()[2:]] == list(TREE_BANDS)


# TREE RUN HELPERS

NET = nets.Net("tree", (("driver", 1e-15), ("1", 2e-15), ("2", 3e-15), ("3", 4e-15)),
               (("driver", "1", 100.0), ("1", "2", 200.0), ("1", "3", 300.0)))


def test_a_sink_net_renames_one_node_to_the_far_end():
    net = sink_net(NET, "1")
    assert net.shape == NET.shape
    assert net.capacitors == (("driver", 1e-15), (nets.FAR, 2e-15), ("2", 3e-15), ("3", 4e-15))
    assert net.resistors == (("driver", nets.FAR, 100.0), (nets.FAR, "2", 200.0), (nets.FAR, "3", 300.0))


def test_a_sink_net_of_a_tree_with_a_far_node_fails():
    with pytest.raises(TreeRunError, match="already has a node far"):
        sink_net(sink_net(NET, "1"), "2")


def test_a_sink_net_keeps_its_elmore_delay():
    assert sink_net(NET, "3").elmore(nets.FAR) == pytest.approx(NET.elmore("3"), rel=1e-12)


def test_a_study_arc_name_gives_cell_pin_and_edge():
    assert arc_key("buf_8 A rise to X rise", Kit()) == ("sky130_fd_sc_hd__buf_8", "A", "rise")


@pytest.mark.parametrize("name", ["buf_8 A rise X rise", "buf_8 A up to X rise", "buf_8 A rise from X rise",
                                  "buf_8 A rise to X rise now", ""])
def test_a_garbled_arc_name_fails(name):
    with pytest.raises(TreeRunError, match="is not a study arc"):
        arc_key(name, Kit())


def test_an_arc_name_of_an_unknown_output_edge_fails():
    with pytest.raises(TreeRunError, match="is not a study arc"):
        arc_key("buf_8 A rise to X sideways", Kit())


def test_a_tree_result_survives_its_json():
    result = lumped_result("1 to 5", 3)
    result.table["sta own"] = {("driver", "delay"): None, ("s1", "slew"): 12.5 * PS}
    assert TreeResult.from_json(json.loads(json.dumps(result.to_json()))) == result


@pytest.mark.parametrize("value", [None, float("nan")])
def test_figures_fail_where_the_ngspice_reference_of_a_pin_is_missing(value):
    result = lumped_result("up to 1", 1)
    result.table["ngspice"][("s2", "slew")] = value
    with pytest.raises(TreeRunError, match="tree t-1: no ngspice slew at s2"):
        figures([result], ["lookup own"])


def test_figures_fail_where_a_method_is_missing():
    with pytest.raises(TreeRunError, match="tree t-1 has no figures of driver own"):
        figures([lumped_result("up to 1", 1)], ["driver own"])


def test_figures_keep_the_tree_pin_and_set():
    found = figures([lumped_result("1 to 5", 2)], ["lookup own"])
    assert len(found) == 6
    assert {(item.tree, item.set, item.corner, item.band) for item in found} == {("t-2", "gate", CORNER, "1 to 5")}
    assert [(item.label, item.pin) for item in found[::2]] == [("driver", "driver"), ("s1", "sink"), ("s2", "sink")]


# PLAYBACK AGREEMENT

def played_result(model_ps, played_ps):
    table = {"driver own": {("driver", "delay"): model_ps * PS}, PLAYBACK: {("driver", "delay"): played_ps * PS}}
    for quantity in QUANTITIES:
        for method in table:
            table[method].setdefault(("driver", quantity), 50 * PS)
    return TreeResult("t-1", "gate", CORNER, ARC, "up to 1", 0.5, 0.1, 0, ["driver"], "s1", table)


@pytest.mark.parametrize("model_ps, played_ps, missed", [
    (100.099, 100.0, False), (100.101, 100.0, True),          # 0.1% of 100 ps is the larger
    (99.901, 100.0, False), (99.899, 100.0, True),
    (10.049, 10.0, False), (10.051, 10.0, True),              # 0.05 ps is the larger against 10 ps
    (9.951, 10.0, False), (9.949, 10.0, True),
])
def test_playback_misses_just_past_a_tenth_of_a_percent_or_005_ps(model_ps, played_ps, missed):
    misses, compared = playback_misses([played_result(model_ps, played_ps)])
    assert compared == 2 and bool(misses) is missed


def test_a_playback_figure_that_is_not_a_number_misses():
    misses, _ = playback_misses([played_result(float("nan"), 100.0)])
    assert misses


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_playback_difference_in_either_order(order):
    results = [played_result(100.2, 100.0), played_result(10.04, 10.0)]
    relative, absolute = largest_playback_difference([results[number] for number in order])
    assert relative == pytest.approx(0.004, rel=1e-6)
    assert absolute == pytest.approx(0.2 * PS, rel=1e-6)
