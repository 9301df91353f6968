import argparse
import subprocess
import sys
from pathlib import Path

import pytest

from ophelin import cli

ROOT = Path(__file__).resolve().parents[1]


class Built(Exception):
    def __init__(self, parser):
        self.parser = parser


def own_parser(name):
    """The parser that a delegated subcommand builds in its own main, stopped before it parses."""
    def stop(parser, *arguments, **settings):
        raise Built(parser)

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(argparse.ArgumentParser, "parse_args", stop)
        try:
            cli.main([name, "--help"])
        except Built as built:
            return built.parser
        except SystemExit:
            pass
    raise AssertionError(f"ophelin {name} builds no parser that parse_args reaches")


def commands():
    """Every command path of ophelin, from the parsers the code builds."""
    found = []

    def walk(path, parser):
        found.append(path)
        for action in parser._actions:
            if isinstance(action, argparse._SubParsersAction):
                for name, sub in action.choices.items():
                    if not path and name in cli.DELEGATED:
                        sub = own_parser(name)
                    walk((*path, name), sub)

    walk((), cli.parser())
    return found


COMMANDS = commands()


def help_of(command):
    return subprocess.run([*command, "--help"], cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)


def shows_help(result, prog):
    return result.returncode == 0 and result.stdout.startswith(f"usage: {prog} ") and "Traceback" not in result.stderr


def test_every_subcommand_is_found():
    tops = {path[0] for path in COMMANDS if path}
    assert set(cli.DELEGATED) < tops
    assert any(len(path) > 1 for path in COMMANDS)


@pytest.mark.parametrize("path", COMMANDS, ids=lambda path: " ".join(path) or "ophelin")
def test_help_runs(path):
    result = help_of([sys.executable, "-m", "ophelin.cli", *path])
    assert shows_help(result, " ".join(["ophelin", *path])), result.stdout + result.stderr


def test_help_with_a_bare_percent_sign_fails():
    script = ("import argparse; parser = argparse.ArgumentParser(prog='broken'); "
              "parser.add_argument('--check', help='within 25 %'); parser.parse_args()")
    result = help_of([sys.executable, "-c", script])
    assert not shows_help(result, "broken")
    assert "incomplete format" in result.stderr
