# ------------------------------------------------------------------------------
# fake_spice.py  stand-in for spice.run in bench tests
# ------------------------------------------------------------------------------

from segboostdq import spice


class FakeRun:
    """Each call takes the next outcome, writes its log, and may write a file.

    An outcome is a dict: "log" (text), "fail" (raise SpiceError), and
    "files" ({name: text} written in the run folder).
    """

    def __init__(self, outcomes, files=None):
        self.outcomes = list(outcomes)
        self.files = dict(files or {})
        self.calls = []

    def __call__(self, text, folder, name, timeout_s=3600, done_marker=None):
        self.calls.append((name, text))
        outcome = self.outcomes.pop(0)
        (folder / f"{name}.log").write_text(outcome.get("log", ""))
        for file_name, content in {**self.files, **outcome.get("files", {})}.items():
            (folder / file_name).write_text(content)
        if outcome.get("fail"):
            raise spice.SpiceError(f"{name}: failed")
        return outcome.get("log", "")
