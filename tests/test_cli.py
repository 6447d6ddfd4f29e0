# ----------------------------------------------------------------------------
# test_cli.py  The README's commands through the argument parser
# ----------------------------------------------------------------------------
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

import pytest

from chelm import cli
from chelm.cli import parser, read_cells
from chelm.kit import KitError
from chelm.sample import POINTS

README = Path(__file__).parent.parent / "README.md"


def readme_commands() -> list[list[str]]:
    """Every indented line of the README that starts with chelm."""
    lines = re.findall(r"^ {4}chelm (.+)$", README.read_text(), re.M)
    return [shlex.split(line) for line in lines]


def test_the_readme_shows_the_four_flow_commands():
    commands = [words[0] for words in readme_commands()]
    for name in ("discover", "sample", "fit", "lib"):
        assert name in commands


def test_each_readme_command_parses():
    commands = readme_commands()
    assert commands, "the README shows no chelm command"
    for words in commands:
        args = parser().parse_args(words)
        if isinstance(getattr(args, "cells", None), Path):
            assert (README.parent / args.cells).is_file(), " ".join(words)


def test_sample_with_n_and_a_bare_list_name():
    args = parser().parse_args(["sample", "--cells", "lpflow6.txt", "--corner",
                                "tt_025C_1v80", "--n", "40"])
    assert args.n == 40 and args.cells == Path("cells/lpflow6.txt")
    assert parser().parse_args(["sample"]).n == POINTS
    assert parser().parse_args(["sample", "--n", "56"]).n == 56


def test_a_list_with_a_folder_is_taken_as_it_is():
    args = parser().parse_args(["fit", "--cells", "other/list.txt"])
    assert args.cells == Path("other/list.txt")


def test_lib_out_names_the_folder():
    args = parser().parse_args(["lib", "--out", "build/"])
    assert args.out == Path("build")
    assert parser().parse_args(["lib"]).out is None


@pytest.mark.parametrize("value", ["12", "forty", "-3"])
def test_a_starting_sample_too_small_or_garbled_fails(value, capsys):
    with pytest.raises(SystemExit):
        parser().parse_args(["sample", "--n", value])
    assert "--n" in capsys.readouterr().err


def test_a_cell_listed_twice_fails(tmp_path):
    path = tmp_path / "list.txt"
    path.write_text("lpflow_clkinvkapwr_2  built\nlpflow_inputiso1p_1  pending\n"
                    "lpflow_clkinvkapwr_2  built\n")
    with pytest.raises(KitError, match="listed twice"):
        read_cells(path)
    path.write_text("lpflow_clkinvkapwr_2  built\nlpflow_inputiso1p_1  pending\n")
    assert read_cells(path) == ["lpflow_clkinvkapwr_2"]


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------
def test_help_and_discover_load_no_fitting_library():
    source = Path(cli.__file__).parent.parent
    script = ("import sys\n"
              "from chelm.cli import main, parser\n"
              "parser().parse_args(['discover', 'lpflow_inputiso1p_1'])\n"
              "import chelm.discover\n"
              "try:\n"
              "    main(['--help'])\n"
              "except SystemExit:\n"
              "    pass\n"
              "heavy = sorted({m.split('.')[0] for m in sys.modules} & {'sklearn', 'scipy'})\n"
              "print('loaded', heavy)\n")
    environment = dict(os.environ, PYTHONPATH=str(source))
    done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True,
                          env=environment, timeout=60)
    assert done.returncode == 0, done.stderr
    assert "usage: chelm" in done.stdout
    assert done.stdout.splitlines()[-1] == "loaded []"
