import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import osc_post

# the figures are those of the osc bench, counted from the code step instead of the enable edge
if __name__ == "__main__":
    sys.exit(osc_post.main(edge="v(mark)"))
