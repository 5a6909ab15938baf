from pathlib import Path

HERE = Path(__file__).parent
CASES = HERE / "cases"
FIXTURES = HERE / "fixtures"
ROOT = HERE.parent
