# flash thresholds of one mismatch sample
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from flash_thresholds_post import main  # noqa: E402

if __name__ == "__main__":
    main("flash_mismatch")
