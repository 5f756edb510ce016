"""The one list of unmet figures: well formed, names real spec rows, reconciles both ways."""
from elpix import BLOCKS, spec, unmet


def test_list_names_real_rows():
    for e in unmet.load():
        assert (BLOCKS / e.block / "spec.toml").exists(), e
        assert e.row in {r.key for r in spec.load(e.block).rows}, e
        assert e.limit and e.worst and e.where and e.since, e


def test_reconcile_catches_both_directions():
    lst = unmet.load()
    if not lst:
        return
    e = lst[0]
    assert unmet.reconcile(e.block, e.view, {e.row: False}) == []
    assert unmet.reconcile(e.block, e.view, {e.row: True})            # listed but passes
    assert unmet.reconcile(e.block, e.view, {"__not_listed__": False})  # unlisted miss
