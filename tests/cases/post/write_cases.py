# Recorded post-processing cases

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))
sys.path.insert(0, str(HERE.parent.parent.parent / "scripts"))

import post  # noqa: E402
from test_post import synthetic  # noqa: E402


def write(name, table, stride):
    """wrdata layout: a header of column names, then one row a time point."""
    path = HERE / name
    rows = np.column_stack([table[column] for column in post.COLUMNS])[::stride]
    lines = [" ".join(post.COLUMNS)] + [" ".join(f"{value:.7g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    print(f"write_cases: wrote {path} ({len(rows)} rows)")


if __name__ == "__main__":
    # Static record whose half line glitches during the supply ramp, before the release of rst_n
    write("static_glitch.dat", synthetic([0, 8, 16, 24, 31], raw=0.004, glitch=True), stride=10)
    # Channel record whose hold node is kicked 12 mV up and 45 mV down after two line connections
    write("channel_kick.dat", synthetic([0, 31, 0, 16], kicks=[0.012, -0.045, 0.0, 0.0]), stride=10)
