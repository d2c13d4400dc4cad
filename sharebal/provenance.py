"""Where a generated file comes from: the commit it was made at, and the files uncommitted then.

Provides `commit_note(root, paths)`: (short commit, note), the note naming the files under paths
(relative to root) that git shows as changed or untracked, or '' when there are none. Generators
of committed figures and tables write both into their files. Fails (RuntimeError) when git cannot
name the commit or read the status: a file that cannot say where it comes from is not written.
"""

import subprocess
from pathlib import Path


def commit_note(root, paths):
    """(short commit, '; uncommitted then: a, b' or '') of the work tree at root, for paths under it."""
    root = Path(root)
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if head.returncode != 0:
        raise RuntimeError(f"git rev-parse failed: {head.stderr.strip() or 'no commit to name'}")
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all", "--", *map(str, paths)],
                            cwd=root, capture_output=True, text=True)
    if status.returncode != 0:
        raise RuntimeError(f"git status failed: {status.stderr.strip()}")
    changed = sorted({line[3:] for line in status.stdout.splitlines() if line.strip()})
    return head.stdout.strip(), (f"; uncommitted then: {', '.join(changed)}" if changed else "")
