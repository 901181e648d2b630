# ============================================================================
# test_documents.py   figures the documents share with the plan
# ============================================================================

import json
import re
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[1]
SIZES     = ROOT / "design" / "gmc_lpf" / "sizes.json"
DATASHEET = ROOT / "design" / "gmc_lpf" / "datasheet.md"
TRIM      = ROOT / "design" / "gmc_lpf" / "trim.md"
AC        = ROOT / "benches" / "ac.sp"
POWERUP   = ROOT / "benches" / "powerup.sp"
PENDING   = ROOT / "signoff" / "pending"


def stated(path, pattern):
    found = set(re.findall(pattern, " ".join(path.read_text().split())))
    assert len(found) == 1, f"{path.name} states the reset code as {sorted(found) or 'nothing'}"
    return int(found.pop())


def test_every_document_names_the_planned_reset_code():
    planned = json.loads(SIZES.read_text())["trim_plan"]["reset"]
    assert stated(DATASHEET, r"reset to code (\d+)") == planned
    assert stated(TRIM, r"resets to code (\d+)") == planned
    assert stated(AC, r"reset \*? ?code \((\d+), the planner's reset code\)") == planned
    assert stated(POWERUP, r"\.param ramp=0 code=(\d+)") == planned
    untrimmed = [line for line in PENDING.read_text().splitlines() if line.startswith("akitune:spec:untrimmed_spread")]
    if untrimmed:
        assert stated_line(untrimmed[0], r"at the reset code (\d+)") == planned


def stated_line(text, pattern):
    found = set(re.findall(pattern, text))
    assert len(found) == 1, f"the line states the reset code as {sorted(found) or 'nothing'}"
    return int(found.pop())
