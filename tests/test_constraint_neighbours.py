from types import SimpleNamespace

import pytest

import swbus.constraint as module
from swbus.constraint import MEASURE_PRECISION, MIN_ROWS, Tables, latch_constraints
from swbus.jobs import run_all
from test_latch import latch_bench

POINT = (0.35789e-9, 0.577938e-9)


def settle_setup_fall(bench, folder, execute):
    """The setup_falling fall value of sg13g2_dlhq_1 at D 0.358 ns and GATE 0.578 ns, to 0.25 ps."""
    setup = next(c for c in latch_constraints(*bench.latch) if c.name == "D-GATE.setup_falling.fall")
    load = bench.kit_cell.load_range[0] * bench.header.scale["capacitive_load_unit"]
    tables = Tables(bench, [setup], load, folder, execute)
    return tables.search({(setup, POINT): 3e-12}, 4e-12, "point", MEASURE_PRECISION)[(setup, POINT)]


def test_point_alone_and_after_three_others_in_one_run(tools, tmp_path, monkeypatch):
    bench = latch_bench("sg13g2")
    by_name = {c.name: c for c in latch_constraints(*bench.latch)}
    delays = {"alone": [], "after": []}

    def by_itself(runs, partial=False):
        results = run_all(runs, partial=partial)
        delays["alone"] += [value["delay"] for result in results for value in result.values]
        return results

    alone = settle_setup_fall(bench, tmp_path / "alone", by_itself)

    # a hold that keeps Q low, a hold that keeps it high and a pulse that stores 1, so each run
    # of the search starts after the latch has held either level
    others = [(by_name["D-GATE.hold_falling.rise"], 1, (0.0186e-9, 0.0186e-9), 20e-12),
              (by_name["D-GATE.hold_falling.fall"], 0, (2.5074e-9, 0.0186e-9), 10e-12),
              (by_name["GATE-GATE.min_pulse_width.rise"], 1, (0.196333e-9,), 300e-12)]
    single = module.constraint_run
    monkeypatch.setattr(module, "constraint_run", lambda bench, rows, folder, load, max_step=module.MAX_STEP:
                        single(bench, others + rows, folder, load, max_step))
    preceded = []

    def after_others(runs, partial=False):
        results = run_all(runs, partial=partial)
        for result in results:
            assert len(result.values) > len(others) and not any(k < len(others) for k in result.failed)
            preceded.append([value["final"] for value in result.values[:len(others)]])
            result.values = result.values[len(others):]
            result.failed = {k - len(others): reason for k, reason in result.failed.items()}
            delays["after"] += [value["delay"] for value in result.values]
        return results

    after = settle_setup_fall(bench, tmp_path / "after", after_others)
    vdd = bench.vdd
    assert preceded and all(finals[0] < 0.1 * vdd and finals[1] > 0.9 * vdd and finals[2] > 0.9 * vdd
                            for finals in preceded)
    assert abs(after - alone) <= 0.05e-12
    # the same separations were run, and each data-to-Q delay came out alike
    assert len(delays["after"]) == len(delays["alone"]) > 2
    assert all(a == b or None not in (a, b) and abs(a - b) <= 0.05e-12
               for a, b in zip(delays["alone"], delays["after"]))


@pytest.mark.parametrize("rows, workers, runs", [(MIN_ROWS, 3, 1), (MIN_ROWS + 1, 3, 2), (3 * MIN_ROWS, 3, 3),
                                                 (3 * MIN_ROWS + 1, 3, 3), (3 * MIN_ROWS + 1, 8, 4),
                                                 (5, 8, 1), (500, 1, 1)])
def test_rows_of_a_step_share_at_most_one_run_a_worker(monkeypatch, tmp_path, rows, workers, runs):
    hold = next(c for c in latch_constraints("GATE", "D", "Q") if c.kind == "hold_falling")
    monkeypatch.setattr(module, "constraint_run",
                        lambda bench, chunk, folder, load, max_step=None: SimpleNamespace(rows=chunk, folder=folder))
    sizes = []

    def execute(chunks, partial=False):
        sizes.append([len(run.rows) for run in chunks])
        held = {"before": 0.0, "final": 0.0, "low": 0.0, "high": 0.0, "delay": None}
        return [SimpleNamespace(values=[held] * len(run.rows), cpu=0.0, failed={}) for run in chunks]

    tables = Tables(SimpleNamespace(vdd=1.8), [hold], 1e-15, tmp_path, execute, workers)
    values = tables.simulate({(hold, (1e-11, 1e-11)): [k * 1e-13 for k in range(rows)]}, "s")
    assert len(sizes[0]) == runs and sum(sizes[0]) == rows
    assert len(values[(hold, (1e-11, 1e-11))]) == rows
