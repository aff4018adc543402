"""How a generated document names the run that made it: by commit and command, from a committed tree."""

import re
import subprocess
from pathlib import Path

# A kit path spelled with $PDK_ROOT or another variable is not matched, since the
# character before the slash must be a quote, a space, a bracket or the line's start.
ABSOLUTE = re.compile(r"(?:^|(?<=[\s`'\"(=:,\[]))(/(?:tmp|work|root|home|opt|usr|var|mnt|media|srv|scratch|data|Users)"
                      r"(?![\w.-])(?:/[^\s`'\")\],;]*)?)", re.M)


class GeneratedError(Exception):
    pass


def git(folder, *arguments):
    done = subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True, text=True)
    return done.stdout if done.returncode == 0 else None


def top_of(path):
    """The git checkout that holds a path, or None."""
    folder = Path(path).resolve()
    while not folder.exists():
        folder = folder.parent
    if folder.is_file():
        folder = folder.parent
    top = git(folder, "rev-parse", "--show-toplevel")
    return Path(top.strip()) if top else None


def commit_of(checkout):
    commit = git(checkout, "rev-parse", "--short=12", "HEAD")
    if not commit:
        raise GeneratedError(f"{checkout} is not a git checkout, so the outputs cannot name their commit")
    return commit.strip()


def changed_files(checkout, outputs=()):
    """Tracked files of a checkout with uncommitted changes, other than the given outputs."""
    checkout = Path(checkout).resolve()
    status = git(checkout, "status", "--porcelain", "--untracked-files=no", "-z")
    if status is None:
        raise GeneratedError(f"{checkout} is not a git checkout, so the outputs cannot name their commit")
    own = set()
    for output in outputs:
        try:
            own.add(Path(output).resolve().relative_to(checkout).as_posix())
        except ValueError:
            pass

    # with -z a rename is followed by its old name as a field of its own
    changed, fields = [], iter(status.split("\0"))
    for field in fields:
        if not field:
            continue
        name = field[3:]
        if field[0] in "RC":
            next(fields, None)
        if name not in own:
            changed.append(name)
    return changed


def require_committed(checkout, outputs, tool):
    """Stop a generator whose checkout has uncommitted changes to anything but what it writes."""
    changed = changed_files(checkout, outputs)
    if changed:
        raise GeneratedError(
            f"{checkout} has uncommitted changes to {', '.join(changed)}. A generated document names its run "
            f"by commit alone, so {tool} writes only from a committed tree. Commit or stash them, then run it again.")
    return commit_of(checkout)


def shown_path(path, root):
    """A path as a document may name it: relative to the project's root or to the checkout that holds it,
    or else by its file name alone."""
    path = Path(path).expanduser().resolve()
    for base in (Path(root).resolve(), top_of(path)):
        if base is None:
            continue
        try:
            return path.relative_to(base).as_posix() or "."
        except ValueError:
            continue
    return path.name


def shown_argument(argument, root):
    """One argument of a command line, with any path in it shown as shown_path does."""
    words = []
    for word in argument.split(" "):
        option, equals, value = word.partition("=") if word.startswith("--") else ("", "", word)
        if value.startswith(("/", "~")) or "/" in value or ".." in value:
            value = shown_path(value, root)
        words.append(f"{option}{equals}{value}")
    return " ".join(words)


def command_line(script, arguments, root):
    """The command that wrote a document, as a colleague would type it at the project's root."""
    return " ".join(["python3", script, *(shown_argument(argument, root) for argument in arguments)])


def absolute_paths(text):
    """Every absolute path of this machine that a text names."""
    return [match.group(1) for match in ABSOLUTE.finditer(text)]
