# Layout and model studies

import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kiepair.spice import RunError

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


def run_pool(jobs, workers, error):
    """Run {key: (function, arguments)} on workers threads, raising error naming the first run that fails."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(function, *arguments) for key, (function, arguments) in jobs.items()}
        results = {}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except (RunError, ValueError) as failure:
                raise error(f"run {key}: {failure}") from None
    return results


def rst_table(header, rows):
    """A reStructuredText list-table of a header row and rows, with a blank line after it."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]
