import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "src"))

from pember_peak.simulation import figures  # noqa: E402

sys.exit(figures.main())
