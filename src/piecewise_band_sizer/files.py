"""Views written whole"""
from __future__ import annotations

import contextlib
import os
import subprocess
import tempfile
from pathlib import Path


@contextlib.contextmanager
def replaced(path: Path):
    """A temporary file beside the view, renamed over it only when the block ends without an error."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    try:
        descriptor, name = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    except OSError as error:
        raise OSError(error.errno, error.strerror, str(path)) from error
    os.close(descriptor)
    temporary = Path(name)
    try:
        yield temporary

        # Keep the mode of a view already there
        if path.exists():
            mode = path.stat().st_mode & 0o7777
        else:
            mask = os.umask(0)
            os.umask(mask)
            mode = 0o666 & ~mask
        os.chmod(temporary, mode)
        os.replace(temporary, path)
    except OSError as error:
        # Name the view rather than its temporary file
        if error.filename != str(temporary):
            raise
        raise OSError(error.errno, error.strerror, str(path)) from error
    finally:
        temporary.unlink(missing_ok=True)


class CommitError(RuntimeError):
    pass


def commit_name(root: Path | None = None) -> str:
    """The short commit of the work tree, with a mark when any file differs from it or is new."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
        status = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True)
    except OSError as error:
        raise CommitError(f"git could not be run: {error}") from None
    if head.returncode != 0 or status.returncode != 0 or not head.stdout.strip():
        raise CommitError(f"git names no commit in {root or Path.cwd()}: {(head.stderr + status.stderr).strip()}")
    return head.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")
