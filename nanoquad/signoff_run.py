import hashlib
import json
from pathlib import Path

from . import bench, spice


class RunError(AssertionError):
    """A sign-off run that is missing, stale or lacks what a comparison reads from it."""


def _digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def printed(log):
    """The 'name = number' figures of a bench's command.log; a figure that cannot be read is an error."""
    log = Path(log)
    if not log.is_file():
        raise RunError(f"{log} is missing")
    found = {}
    for number, line in enumerate(log.read_text().splitlines(), 1):
        match = spice.VALUE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise RunError(f"{log}:{number}: cannot read {line.strip()!r}") from None
    return found


class SignoffRun:
    """The figures and run folders that one `signoff run` left under build/signoff/NAME, checked to be the
    run of the present layouts, netlists and sizing."""

    def __init__(self, root, name="vco", sizing="design/vco.sizing.toml"):
        self.root = Path(root)
        self.folder = self.root / "build/signoff" / name
        self.report = self.folder / "report.json"
        if not self.report.is_file():
            raise RunError(f"{self.report} is missing; `make signoff` writes it")
        try:
            data = json.loads(self.report.read_text())
        except ValueError as error:
            raise RunError(f"{self.report}: garbled report ({error})") from None
        if not isinstance(data, dict):
            raise RunError(f"{self.report}: garbled report (not a table)")
        for section in ("verdict", "inputs", "checks"):
            if section not in data:
                raise RunError(f"{self.report} has no {section} section")
        if not isinstance(data["checks"], dict) or "spec" not in data["checks"]:
            raise RunError(f"{self.report} has no spec check, so its benches did not run")
        inputs = data["inputs"]
        if not isinstance(inputs, dict) or not any(path.startswith("build/gds/") for path in inputs):
            raise RunError(f"{self.report}: its inputs section names no layout")
        for path, digest in sorted(inputs.items()):
            present = self.root / path
            if not present.is_file():
                raise RunError(f"{self.report} was made from {path}, which is gone; run `make signoff` again")
            if _digest(present) != digest:
                raise RunError(f"{self.report} was made from another {path} than the present one; "
                               f"run `make signoff` again")
        sizing_path = self.root / sizing
        if not sizing_path.is_file():
            raise RunError(f"{sizing_path} is missing")
        self.sizing = sizing
        self.sizing_digest = bench.sizing_digest(sizing_path)
        self.verdict = data["verdict"]

    def _checked(self, path):
        stamp = path / bench.STAMP
        if not stamp.is_file():
            raise RunError(f"{path} records no sizing ({bench.STAMP}); run `make signoff` again")
        if stamp.read_text().strip() != self.sizing_digest:
            raise RunError(f"{path} was simulated from another sizing than {self.sizing}; run `make signoff` again")
        return path

    def run_folder(self, bench_name, corner):
        """The folder of one bench at one corner, on the extracted netlists."""
        path = self.folder / "spec" / bench_name / corner
        if not path.is_dir():
            raise RunError(f"{self.report}: bench {bench_name} did not run at {corner}")
        return self._checked(path)

    def samples(self, bench_name, corner):
        """The Monte Carlo sample folders of one bench at one corner, in the order of their seeds."""
        found = (self.folder / "spec" / bench_name).glob(f"{corner}_sample_*")
        paths = sorted(found, key=lambda path: int(path.name.rsplit("_", 1)[1]))
        return [self._checked(path) for path in paths]

    def printed(self, bench_name, corner):
        """Every 'name = number' figure that the bench printed at this corner, as signoff judged it."""
        return printed(self.run_folder(bench_name, corner) / "command.log")

    def figure(self, bench_name, corner, name):
        found = self.printed(bench_name, corner)
        if name not in found:
            raise RunError(f"bench {bench_name} printed no {name} at {corner} in this run")
        return found[name]
