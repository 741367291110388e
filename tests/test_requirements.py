import subprocess
import sys

import pytest

from altbeam import requirements
from conftest import CASES, ROOT

PYPROJECT = ROOT / "pyproject.toml"


def names(listed):
    return [requirements.name(requirement) for requirement in listed]


def test_absent_distribution_is_found_missing():
    listed = requirements.read(CASES / "pyproject_absent.toml")
    assert requirements.missing(listed) == ["altbeam-absent-distribution>=1.0"]


def test_real_file_misses_nothing():
    # make test installs the test extra before pytest runs
    assert requirements.missing(requirements.read(PYPROJECT, ["test"])) == []


def test_dependencies_of_the_real_file():
    assert names(requirements.read(PYPROJECT)) == ["numpy", "scipy", "sympy", "jinja2", "klayout"]


def test_test_extra_adds_pytest_and_its_workers():
    plain = set(names(requirements.read(PYPROJECT)))
    with_tests = set(names(requirements.read(PYPROJECT, ["test"])))
    assert with_tests - plain == {"pytest", "pytest-xdist"}


@pytest.mark.parametrize(
    "requirement, expected",
    [
        ("numpy>=1.26", "numpy"),
        ("scipy == 1.11.*", "scipy"),
        ("Jinja2[i18n]~=3.1", "Jinja2"),
        ("pytest [testing, extra] >=8,<9", "pytest"),
        ("  sympy  ", "sympy"),
        ("zope.interface!=5.0", "zope.interface"),
    ],
)
def test_specifiers_and_extras_are_stripped(requirement, expected):
    assert requirements.name(requirement) == expected


def test_differently_spelt_names_are_one_distribution():
    assert requirements.missing(["altbeam_absent.distribution", "Altbeam-Absent-Distribution>2"]) == [
        "altbeam_absent.distribution"
    ]


@pytest.mark.parametrize("requirement", ["tomli; python_version < '3.11'", "numpy @ file:///tmp/numpy", "", ">=1.0"])
def test_unreadable_requirement_fails(requirement):
    with pytest.raises(requirements.RequirementsError, match="cannot read requirement"):
        requirements.name(requirement)


def test_missing_file_fails(tmp_path):
    with pytest.raises(requirements.RequirementsError, match="nothing.toml: cannot read"):
        requirements.read(tmp_path / "nothing.toml")


def test_garbled_file_fails():
    with pytest.raises(requirements.RequirementsError, match="not valid TOML"):
        requirements.read(CASES / "pyproject_garbled.toml")


def test_file_without_project_table_fails():
    with pytest.raises(requirements.RequirementsError, match=r"no \[project\] table"):
        requirements.read(CASES / "pyproject_no_project.toml")


def test_unknown_extra_fails():
    with pytest.raises(requirements.RequirementsError, match="unknown extra 'docs'"):
        requirements.read(PYPROJECT, ["docs"])


def test_marker_in_file_fails():
    with pytest.raises(requirements.RequirementsError, match=r"pyproject_marker.toml: project\.dependencies"):
        requirements.read(CASES / "pyproject_marker.toml")


def test_nothing_missing_runs_no_pip(monkeypatch, capsys):
    def refuse(command, *arguments, **options):
        raise AssertionError(f"ran {command}")

    monkeypatch.setattr(requirements.subprocess, "run", refuse)
    assert requirements.main(["--extra", "test"]) == 0
    assert capsys.readouterr().out == ""


def test_missing_distribution_goes_to_the_installer(monkeypatch, capsys):
    installed = []
    monkeypatch.setattr(requirements, "install", installed.append)
    assert requirements.main(["--pyproject", str(CASES / "pyproject_absent.toml")]) == 1
    assert installed == [["altbeam-absent-distribution>=1.0"]]
    assert "still missing after pip install: altbeam-absent-distribution>=1.0" in capsys.readouterr().err


def test_failed_pip_is_an_error(monkeypatch, capsys):
    commands = []

    def fail(command, *arguments, **options):
        commands.append(command)
        return subprocess.CompletedProcess(command, 1)

    monkeypatch.setattr(requirements.subprocess, "run", fail)
    assert requirements.main(["--pyproject", str(CASES / "pyproject_absent.toml")]) == 1
    assert commands == [
        [sys.executable, "-m", "pip", "install", "--quiet", "--disable-pip-version-check",
         "altbeam-absent-distribution>=1.0"]
    ]
    error = capsys.readouterr().err
    assert "failed with exit status 1" in error
    assert error.count("\n") == 1


@pytest.mark.parametrize(
    "arguments",
    [
        ["--pyproject", str(CASES / "absent.toml")],
        ["--pyproject", str(CASES / "pyproject_garbled.toml")],
        ["--pyproject", str(CASES / "pyproject_no_project.toml")],
        ["--extra", "docs"],
    ],
)
def test_command_fails_with_one_line(arguments):
    result = subprocess.run(
        [sys.executable, "-m", "altbeam.requirements", *arguments],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert result.stderr.startswith("altbeam: ")
    assert result.stderr.count("\n") == 1
    assert result.stdout == ""
