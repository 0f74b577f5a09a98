"""Command-line helpers"""

from dnu.cli import run, study_parser


class StudyError(Exception):
    pass


def test_run_returns_the_status_and_time(capsys):
    print("checking that a main that works gives its own status and its run time")
    assert run(lambda: 0, "sample study", (StudyError,)) == 0
    assert run(lambda: 3, "sample study", (StudyError,)) == 3
    assert "sample study took" in capsys.readouterr().out


def test_run_turns_a_listed_error_into_one_line(capsys):
    print("checking that a listed error exits with 1 and one line on stderr")

    def broken():
        raise StudyError("no schematic")

    assert run(broken, "sample study", (StudyError,)) == 1
    err = capsys.readouterr().err
    assert err.strip() == "sample study failed: no schematic"


def test_run_lets_other_errors_through():
    print("checking that an error not listed is not swallowed")

    def broken():
        raise KeyError("N10")

    try:
        run(broken, "sample study", (StudyError,))
    except KeyError:
        return
    raise AssertionError("a KeyError was swallowed")


def test_study_parser_defaults():
    print("checking the study parser's defaults and a garbled worker count")
    parser = study_parser("python -m sample", "sample", "sample")
    args = parser.parse_args([])
    assert (args.workers, args.root, args.doc) == (5, "build/seu/sample", "doc")
    try:
        parser.parse_args(["--workers", "many"])
    except SystemExit as stop:
        assert stop.code == 2
        return
    raise AssertionError("a garbled worker count was taken")
