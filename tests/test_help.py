# ----------------------------------------------------------------------------
# test_help.py          help text of every command option
# ----------------------------------------------------------------------------

import argparse

import pytest

from kutsize.__main__ import parser

COMMANDS = ("fit", "cell", "place")


def command(name):
    commands = next(action for action in parser()._actions
                    if isinstance(action, argparse._SubParsersAction))
    return commands.choices[name]


@pytest.mark.parametrize("name", COMMANDS)
def test_every_option_has_help(name):
    found = command(name)
    bare = [action.option_strings[-1] for action in found._actions
            if action.option_strings and not isinstance(action, argparse._HelpAction)
            and not (action.help or "").strip()]
    assert not bare, f"kutsize {name}: no help for {', '.join(bare)}"
    assert found.description


@pytest.mark.parametrize("name", COMMANDS)
def test_help_prints(name, capsys):
    # a stray percent sign in a help text only fails when the help is formatted
    with pytest.raises(SystemExit) as stop:
        parser().parse_args([name, "--help"])
    assert stop.value.code == 0
    printed = capsys.readouterr().out
    assert f"usage: kutsize {name}" in printed
    assert "%(" not in printed
