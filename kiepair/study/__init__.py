# Layout and model studies

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


class RevisionError(Exception):
    pass


def revision(root=ROOT):
    """Short commit of the checkout, marked when the tree holds uncommitted changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True,
                                check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise RevisionError(f"can't read the commit of {root}: {error}") from None
    return head + (" plus uncommitted changes" if status.strip() else "")
