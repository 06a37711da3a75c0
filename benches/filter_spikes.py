"""filter_spikes: sign-off runs this once per corner on the extracted filter (peak_damper.spikes)."""

import sys
from pathlib import Path

# The package of this checkout, also in sign-off's copies of the project
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from peak_damper import spikes  # noqa: E402

sys.exit(spikes.main())
