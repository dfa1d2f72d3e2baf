import os
import shutil
import subprocess
from dataclasses import replace

import pytest

from ipolate import spice
from ipolate.characterise import decks, measure
from ipolate.study import claims, driver, sweep, treerun, trees
from ipolate.timing import nets
from project_copy import assert_refused, failing_tool, make_copy, run

CORNER = "tt_025C_1v80"
FIRST_SET = trees.FOLDER / "seed-1.json"
SECOND_SIMULATION = 0.01e-12      # s, the same transient written by two deck writers


def first_trees(arc, count=3):
    """The head of an arc's list in the first development set, one tree of each band."""
    found = [tree for tree in trees.read_set(FIRST_SET).trees if (tree.corner, tree.arc) == (CORNER, arc)]
    return found[:count]


@pytest.fixture(scope="module")
def buf_8_run(tmp_path_factory):
    """The tree run on three trees of buf_8 A rising, one in each band, taken as a gate set."""
    chosen = first_trees("buf_8 A rise to X rise")
    assert [tree.band for tree in chosen] == list(trees.TREE_BANDS)
    run_dir = tmp_path_factory.mktemp("trees")
    run = treerun.TreeRun(CORNER, {"gate": chosen}, workers=2, run_dir=run_dir)
    return run, run.run()


# EVERY METHOD ON THE TREES

def test_every_pin_of_every_tree_has_every_figure(buf_8_run):
    run, results = buf_8_run
    assert len(results) == 3
    for result in results:
        assert result.labels[0] == driver.DRIVER_PIN and len(result.labels) >= 3
        for method, figures in result.table.items():
            for label in result.labels:
                for quantity in treerun.QUANTITIES:
                    assert figures[(label, quantity)] is not None, (method, label, quantity)


def test_playback_agrees_with_the_models_own_solve(buf_8_run):
    _, results = buf_8_run
    misses, compared = treerun.playback_misses(results)
    assert misses == [] and compared == sum(2 * len(result.labels) for result in results)


def test_the_lumped_lookup_claimed_everywhere_fails_the_gate(buf_8_run):
    _, results = buf_8_run
    found = treerun.figures(results, ["lookup own"])
    everything = claims.claim_everything("lookup", found, "lookup own")
    misses, judged = claims.gate(everything, found, {"lookup": "lookup own"})
    assert judged == len(found)
    missed_bands = {claim.band for claim, _ in misses}
    assert missed_bands == set(trees.TREE_BANDS)


def test_the_lookup_gives_every_sink_its_driver_pin_figure(buf_8_run):
    _, results = buf_8_run
    for result in results:
        figures = result.table["lookup own"]
        for label in result.labels:
            assert figures[(label, "delay")] == figures[(driver.DRIVER_PIN, "delay")]


def test_opensta_sees_the_same_driver_pin_from_every_sink(buf_8_run):
    run, _ = buf_8_run
    for (library, calculator, index), found in run.sta.items():
        assert found[(driver.DRIVER_PIN, "delay")] is not None, (library, calculator, index)


def test_the_slowest_side_state_gives_every_pin(buf_8_run):
    run, results = buf_8_run
    for index, result in enumerate(results):
        delays = {state: pins[driver.DRIVER_PIN].delay for (number, state), pins in run.measured.items()
                  if number == index}
        assert result.state == max(delays, key=lambda state: (delays[state], -state))


# A SECOND SIMULATION OF THE SAME TREE

def test_the_far_sink_matches_the_study_net_deck(buf_8_run, tmp_path):
    """The tree deck and the study's net deck on the same tree, with the farthest sink as the far end."""
    run, results = buf_8_run
    index = 1
    _, tree = run.trees[index]
    job = run.job(1, index, 0, 0)
    pins, _, _ = treerun.run_tree_job(job, tmp_path / "tree")
    far = tree.farthest()

    net = treerun.sink_net(tree.net, far.node)
    point = {"index": 0, "net": net, "pwl": job.pwl, "step": job.step, "stop": job.stop}
    net_job = sweep.NetJob(1, job.cell, job.corner, job.temperature, job.models, job.netlist, job.ports,
                           job.related_pin, job.output_pin, job.input_edge, job.output_edge, 0, "routed",
                           job.side_levels, job.vdd, job.thresholds, [point])
    measured, _, _ = sweep.run_net_job(net_job, str(tmp_path / "net"), "second")
    (_, _, driver_pin, far_end), = measured
    for mine, other in ((pins[driver.DRIVER_PIN], driver_pin), (pins[far.label], far_end)):
        assert abs(mine.delay - other.delay) < SECOND_SIMULATION
        assert abs(mine.slew - other.slew) < SECOND_SIMULATION


def test_each_sink_of_an_ideal_driver_is_the_exact_rc_response(tmp_path, header):
    """An ideal follower drives a hand-made tree, and every sink's delay and slew is the closed-form
    response of the net to the input ramp, which a swapped node or edge would miss."""
    net = nets.Net("tree", (("1", 20e-15), ("2", 30e-15), ("3", 10e-15), ("4", 40e-15)),
                   (("driver", "1", 800.0), ("1", "2", 1500.0), ("1", "3", 300.0), ("3", "4", 2500.0)))
    sinks = {"s1": "2", "s2": "4"}
    thresholds = measure.Thresholds.from_header(header)
    ramp_seconds = 100e-12
    for edge in ("rise", "fall"):
        pwl = measure.ramp(ramp_seconds, header.voltage, edge, thresholds, None, measure.RAMP_START)
        title = {"cell": "ideal", "corner": CORNER, "related_pin": "A", "input_edge": edge, "output_pin": "X",
                 "tree": "hand", "state": 0}
        libraries, follower = decks.ideal_driver("A", "X")
        deck = tmp_path / f"ideal_{edge}.sp"
        deck.write_text(decks.tree_deck(title, libraries, follower, 25.0, header.voltage, "A", "X", {}, net, sinks,
                                        pwl, 0.2e-12, 2e-9, f"ideal_{edge}.raw"))
        spice.run_ngspice(deck, tmp_path)
        waves = spice.read_raw(tmp_path / f"ideal_{edge}.raw")
        response = driver.Response(net, 0.0)
        levels = driver.Levels.of(thresholds, edge)
        full = pwl[-1][0] - pwl[0][0]
        start = thresholds.delay_level(edge, "input") * full
        for label, node in sinks.items():
            measured = measure.measure_edge(waves["time"], waves["v(a)"], waves[f"v({decks.tree_node(node)})"],
                                            header.voltage, thresholds, edge, edge, pwl[0][0])
            times = [response.crossing(node, level, full) for level in (levels.delay, levels.lower, levels.upper)]
            assert measured.delay == pytest.approx(times[0] - start, abs=0.05e-12)
            assert measured.slew == pytest.approx((times[2] - times[1]) / levels.derate, abs=0.05e-12)


# FAILURES

def test_a_failing_ngspice_fails_the_run_with_no_figure(tmp_path, monkeypatch):
    run = treerun.TreeRun(CORNER, {"gate": first_trees("buf_8 A rise to X rise", 1)}, workers=1,
                          run_dir=tmp_path / "run")
    folder = failing_tool(tmp_path / "tools", "ngspice", "ngspice: stand-in fails")
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    with pytest.raises(treerun.TreeRunError, match="ngspice failures, so the trees have no result"):
        run.run()
    assert run.measured == {}


def test_a_tree_beyond_the_library_fails_before_any_run(tmp_path):
    tree = first_trees("buf_8 A rise to X rise", 1)[0]
    wrong = replace(tree, max_capacitance=tree.max_capacitance * 2, share=tree.share / 2)
    with pytest.raises(trees.TreeError, match="max_capacitance"):
        treerun.TreeRun(CORNER, {"gate": [wrong]}, workers=1, run_dir=tmp_path / "run")


def test_a_tree_of_an_arc_the_study_lacks_fails(tmp_path):
    tree = first_trees("buf_8 A rise to X rise", 1)[0]
    wrong = replace(tree, arc="buf_8 A rise to Y rise")
    with pytest.raises(treerun.TreeRunError, match="not an arc of the study"):
        treerun.TreeRun(CORNER, {"gate": [wrong]}, workers=1, run_dir=tmp_path / "run")


# THE COMMAND ON BAD INPUT

@pytest.fixture(scope="module")
def project(tmp_path_factory):
    copy = make_copy(tmp_path_factory.mktemp("trees") / "copy")
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=copy, capture_output=True, text=True).stdout.strip()
    return copy, head


@pytest.fixture
def copy(project):
    folder, base = project
    yield folder
    subprocess.run(["git", "reset", "-q", "--hard", base], cwd=folder, check=True)
    subprocess.run(["git", "clean", "-fdq"], cwd=folder, check=True)
    for entry in (folder / "build" / "runs").iterdir():
        shutil.rmtree(entry)


def commit(copy, name, text):
    path = copy / name
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    subprocess.run(["git", "add", "-A", "-f", name], cwd=copy, check=True)
    subprocess.run(["git", "-c", "user.name=ipolate", "-c", "user.email=ipolate@localhost", "commit", "-q", "-m",
                    name], cwd=copy, check=True)


@pytest.mark.parametrize("name, text, names", [
    ("signoff/claims.csv", None, "signoff/claims.csv is missing"),
    ("signoff/claims.csv", "model,corner,arc,pin,quantity,band\nramp,tt_025C_1v80,buf_8 A rise to X rise,driver,"
                           "delay,up to 2\n", "signoff/claims.csv line 2: band 'up to 2'"),
    ("tests/cases/trees/sets.json", None, "tests/cases/trees/sets.json is missing"),
    ("tests/cases/trees/sets.json", '{"development": [1], "gate": [1]}', "seed 1 is in both"),
    ("tests/cases/trees/seed-1.json", '{"seed": 1, "command": "x", "rejected": []}\nnot a tree\n',
     "tests/cases/trees/seed-1.json line 2: not a tree"),
])
def test_a_bad_input_is_refused_before_any_run(copy, name, text, names):
    commit(copy, name, text)
    assert_refused(run(copy, "trees", "run", "--ci", "-j", "1"), copy, names)


def test_claims_of_a_missing_run_are_refused(copy):
    assert_refused(run(copy, "trees", "claims", "nosuchrun"), copy, "nosuchrun/trees.json is missing")


def test_report_goes_with_the_whole_run(copy):
    assert_refused(run(copy, "trees", "run", "--ci", "--report", "reports/trees.md"), copy, "--report goes with")


# VERDICTS OF A RUN

def hand_result(lookup_ps, ramp_ps, played_ps, set_name="gate"):
    """One tree of buf_8 with ngspice at 100 ps on both pins, every other method as given."""
    labels = [driver.DRIVER_PIN, "s1"]

    def table(value_ps):
        return {(label, quantity): value_ps * 1e-12 for label in labels for quantity in treerun.QUANTITIES}
    return treerun.TreeResult("t-1", set_name, CORNER, "buf_8 A rise to X rise", "up to 1", 0.5, 0.1, 0, labels, "s1",
                              {"ngspice": table(100.0), "lookup own": table(lookup_ps), "driver own": table(ramp_ps),
                               treerun.PLAYBACK: table(played_ps)})


def claimed(*classes):
    return [claims.Claim("ramp", CORNER, "buf_8 A rise to X rise", pin, quantity, "up to 1")
            for pin, quantity in classes]


def verdicts(result, claim_list):
    from ipolate.study import treestudy
    found = treerun.figures([result], ["lookup own", "driver own", treerun.PLAYBACK])
    return treestudy.judge([result], claim_list, found, whole=True)


def test_a_run_within_every_bound_has_no_problem():
    problems, misses, judged, lookup_misses = verdicts(hand_result(120.0, 101.0, 101.0),
                                                       claimed(("driver", "delay"), ("sink", "delay")))
    assert (problems, misses, judged, lookup_misses) == ([], [], 2, 4)


def test_a_lumped_lookup_that_passes_the_gate_is_a_problem():
    problems, _, _, lookup_misses = verdicts(hand_result(101.0, 101.0, 101.0), claimed(("driver", "delay")))
    assert lookup_misses == 0
    assert problems == ["the lumped lookup, claimed in every band, passed the gate, so the gate tests no wire"]


def test_a_playback_apart_from_the_model_is_a_problem():
    problems, misses, _, _ = verdicts(hand_result(120.0, 101.0, 101.2), claimed(("driver", "delay")))
    assert misses == [] and len(problems) == 4
    assert all("model" in problem and "playback" in problem for problem in problems)


def test_a_claimed_playback_figure_past_the_bound_is_a_miss():
    problems, misses, judged, _ = verdicts(hand_result(120.0, 105.1, 105.1), claimed(("sink", "delay")))
    assert judged == 1 and len(misses) == 1 and problems == misses
    assert "sink delay up to 1: tree t-1 s1 +5.10%" in misses[0]


def test_a_run_without_the_gate_set_cannot_be_judged():
    from ipolate.study import treestudy
    with pytest.raises(treestudy.TreeStudyError, match="no tree of the gate set"):
        verdicts(hand_result(120.0, 101.0, 101.0, "development"), claimed(("driver", "delay")))


def test_ci_part_holds_its_arcs_and_every_arc_claimed_at_its_corner():
    from ipolate.study import treestudy
    gate = trees.load_sets()["gate"]
    claim_list = claimed(("driver", "delay")) + [claims.Claim("ramp", "tt_100C_1v80", "xnor2_1 A fall to Y rise",
                                                              "driver", "delay", "up to 1")]
    claim_list.append(replace(claim_list[0], arc="a2111o_1 D1 fall to X fall"))
    part = treestudy.ci_part({"gate": gate}, claim_list)["gate"]
    arcs = ["buf_8 A rise to X rise", "xnor2_1 B rise to Y fall", "a2111o_1 D1 fall to X fall"]
    assert treestudy.ci_arcs(claim_list) == arcs
    assert len(part) == len(arcs) * trees.TREES_PER_ARC
    assert {(tree.corner, tree.arc) for tree in part} == {(CORNER, arc) for arc in arcs}


def test_ci_part_needs_every_tree_of_its_arcs():
    from ipolate.study import treestudy
    gate = trees.load_sets()["gate"]
    part = treestudy.ci_part({"gate": gate}, [])["gate"]
    short = [tree for tree in gate if tree is not part[0]]
    with pytest.raises(treestudy.TreeStudyError, match="fewer than CI's 8"):
        treestudy.ci_part({"gate": short}, [])
