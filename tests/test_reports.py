"""Every committed report names the command that wrote it and is not older than its
block's inputs (spec, block.toml, netlists, operating point, unmet list)."""
import pytest

from elpix import BLOCKS
from elpix.report import freshness

REPORTS = sorted(p for p in BLOCKS.glob("*/reports/*.md")) + sorted(BLOCKS.glob("*/datasheet.md"))


@pytest.mark.parametrize("path", REPORTS, ids=lambda p: str(p.relative_to(BLOCKS)))
def test_report_is_stamped_and_fresh(path):
    block = path.relative_to(BLOCKS).parts[0]
    why = freshness(path, block)
    assert why is None, f"{path.relative_to(BLOCKS)}: {why}"
