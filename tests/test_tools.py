import subprocess

from conftest import ROOT

PICK = ROOT / "tools" / "pick-python"


def interpreter(folder, name, version):
    """A stand-in that answers the version query the way python -c would."""
    path = folder / name
    path.write_text(f"#!/bin/sh\necho {version}\n" if version else "#!/bin/sh\nexit 127\n")
    path.chmod(0o755)


def pick(folder, python=None):
    environment = {"PATH": str(folder)} | ({"PYTHON": python} if python else {})
    return subprocess.run(["/bin/sh", str(PICK)], capture_output=True, text=True, env=environment)


def test_newer_python3_falls_back_to_a_supported_one(tmp_path):
    interpreter(tmp_path, "python3", "3.13")
    interpreter(tmp_path, "python3.12", None)
    interpreter(tmp_path, "python3.11", "3.11")
    result = pick(tmp_path)
    assert result.returncode == 0 and result.stdout.strip() == "python3.11"


def test_supported_python3_is_taken_first(tmp_path):
    interpreter(tmp_path, "python3", "3.12")
    interpreter(tmp_path, "python3.11", "3.11")
    assert pick(tmp_path).stdout.strip() == "python3"


def test_only_a_newer_python_stops_with_the_versions(tmp_path):
    interpreter(tmp_path, "python3", "3.13")
    result = pick(tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert "needs; install python3.12 or python3.11, or set PYTHON" in result.stderr
    assert "3.11 or 3.12" in result.stderr


def test_python_set_to_3_13_stops(tmp_path):
    interpreter(tmp_path, "python3.13", "3.13")
    interpreter(tmp_path, "python3.11", "3.11")
    result = pick(tmp_path, python="python3.13")
    assert result.returncode == 1
    assert "PYTHON=python3.13 runs Python 3.13, and hdl21 7.0.0 needs Python 3.11 or 3.12" in result.stderr
