from milcos import cli


def exit_code(argv):
    """The status of a milcos command, whether it returns it or raises SystemExit."""
    try:
        return cli.main(argv)
    except SystemExit as stop:
        return stop.code
