"""pad_ron: sign-off runs this once per corner on the extracted pad (peak_damper.pad_dc)."""

import sys
from pathlib import Path

# The package of this checkout, also in sign-off's copies of the project
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from peak_damper import pad_dc  # noqa: E402

sys.exit(pad_dc.main("pad_ron"))
