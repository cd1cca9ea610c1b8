import errno
import subprocess

import pytest

import launch


def test_a_missing_program_fails_at_once(tmp_path):
    with pytest.raises(FileNotFoundError):
        launch.run(["nokit-sim"], tmp_path, 10)


def test_a_refused_start_is_tried_again(monkeypatch, tmp_path):
    calls = []

    def start(command, **options):
        calls.append(command)
        if len(calls) < launch.ATTEMPTS:
            raise OSError(errno.ETXTBSY, "Text file busy")
        return subprocess.CompletedProcess(command, 0, "done", "")

    monkeypatch.setattr(launch.subprocess, "run", start)
    monkeypatch.setattr(launch.time, "sleep", lambda seconds: None)
    assert launch.run(["signoff"], tmp_path, 10).stdout == "done"
    assert len(calls) == launch.ATTEMPTS


def test_a_start_refused_every_time_fails(monkeypatch, tmp_path):
    def start(command, **options):
        raise OSError(errno.ENOMEM, "Cannot allocate memory")

    monkeypatch.setattr(launch.subprocess, "run", start)
    monkeypatch.setattr(launch.time, "sleep", lambda seconds: None)
    with pytest.raises(OSError, match="Cannot allocate memory"):
        launch.run(["signoff"], tmp_path, 10)
